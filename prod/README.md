# Production binning and trim

Each part is tested at trim code 1. The sequencer selects D2, D4, D6 and D8 in turn, and the
tester finds each FDNR's series null f0 at the test pin. `prod/bin.tcl` turns the four nulls into
D = 1/((2 pi f0)^2 Rtest), compares each D with its nominal 4 Cs^2 Rt, bins the part and, for a
part that passes, picks the frequency trim code.

```
tclsh prod/bin.tcl nulls.txt
```

The record holds one line per FDNR with its null in Hz, or `none` where the tester found no null.
Lines may carry comments after `#`.

```
d2 1515.79
d4 1500.19
d6 1426.18
d8 1664.05
```

A missing, repeated, unknown or unreadable line stops the procedure with an error and a non-zero
exit, and the part gets no bin.

## Bins

| Bin | Condition | ftrim |
|---|---|---|
| pass | every ratio inside the process window and the spread within 8 % | printed |
| no_null | no null for one or more FDNRs, which are named | none |
| window_low, window_high | a ratio outside the window; the FDNR farthest outside is named | none |
| mismatch | the spread exceeds 8 %; the FDNR farthest from the median is named | none |

The checks are made in the order of the table. The ratio is D over its nominal value, so it equals
(f0_nominal / f0)^2, and the spread is the largest ratio over the smallest, less one.

## Limits

Rtest cannot be measured on its own at the test pin, so D is computed with its nominal 4 Mohm.
The measured ratio therefore moves as Cs^2 RF Rtest, which is the square of the R C product.
The process window is the kit's corners (res_xhigh_po 0.85 to 1.15, cap_mim_m3_1 0.89 to 1.115)
on that product, widened by the 10 % allowed between each D and 4 Cs^2 RF: 0.515 to 1.809.
The window holds for a test near 27 C, because the resistor's temperature coefficient is not
included.

The spread limit covers two parts. The FDNRs' own null errors differ from one FDNR to the next by
up to 4.8 % (slow corner). Mismatch moves each ratio by 0.58 % sigma once the shift common to the
four is removed, because the spread does not see that shift. The range of four such values stays
below 5.31 sigma (3.1 %) in all but 0.1 % of parts. The two add up to 7.9 %, which is rounded up
to 8 %.

The figures below come from the testmode bench with D2 from its extracted layout and the other
FDNRs and the mux from their schematics. The corner rows are the run
`signoff sim signoff/ladder.toml testmode --corner tt,slow,fast --samples 0 -j 2`, and the
mismatch figures come from the bench's ten samples at tt (`signoff sim signoff/ladder.toml
testmode --corner tt -j 2`). The table gives each FDNR's ratio as prod/bin.tcl reads it from the
corner's nulls, which are kept in tests/cases/nulls_tt.txt, nulls_slow.txt and nulls_fast.txt.

| Corner | D2 | D4 | D6 | D8 | Spread | ftrim |
|---|---|---|---|---|---|---|
| tt | 1.008 | 0.980 | 0.969 | 0.991 | 4.0 % | 1 |
| slow | 1.683 | 1.625 | 1.606 | 1.643 | 4.8 % | 0 |
| fast | 0.563 | 0.551 | 0.545 | 0.558 | 3.2 % | 3 |

The ten mismatch samples at tt have spreads of 2.7 to 4.8 % and every one bins pass at code 1.
The slow corner's D2 ratio sits 7 % below the window's upper edge, and the fast corner's D6 ratio
6 % above its lower edge.

## Trim code

The code is the ac bench's rule from tcl/trim.tcl, applied to the same four nulls. The mean
ratio of measured to nominal f0 is the resistor scale that restores the ladder, and the code
whose scale (0.88, 1.00, 1.12, 1.24) is nearest on a log axis is chosen.
