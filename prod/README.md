# Production binning and trim

Each part is tested at trim code 1. The sequencer selects D2, D4, D6 and D8 in turn, and the
tester finds each FDNR's series null f0 at the test pin, which it loads with 10 pF beside its
current source (Limits). `prod/bin.tcl` turns the four nulls into D = 1/((2 pi f0)^2 Rtest),
compares each D with its nominal 4 Cs^2 Rt, bins the part and, for a part that passes, picks the
frequency trim code.

```
tclsh prod/bin.tcl nulls.txt
```

The record holds one line per FDNR with its null in Hz, or `none` where the tester found no null.
Lines may carry comments after `#`.

```
d2 1545.34
d4 1489.65
d6 1423.34
d8 1711.14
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

The nulls, the bins and the D figures of the datasheet hold with 10 pF on the test pin beside
the tester's high-impedance current source, the load that the testmode bench puts there. The
null moves with that load, so the tester is to present 10 pF at the pin. Other loads were not
run.

Rtest cannot be measured on its own at the test pin, so D is computed with its nominal 4 Mohm.
The measured ratio therefore moves as Cs^2 RF Rtest, which is the square of the R C product.
The process window is the kit's corners (res_xhigh_po 0.85 to 1.15, cap_mim_m3_1 0.89 to 1.115)
on that product, widened by the 10 % allowed between each D and 4 Cs^2 RF: 0.515 to 1.809.
The window holds for a test near 27 C, because the resistor's temperature coefficient is not
included.

The spread limit of 8 % is the project's own, not a requirement. It has to cover two parts.
The FDNRs' own null errors differ from one FDNR to the next: the four ratios spread 6.0 % at tt,
6.2 % at slow and 5.9 % at fast with no mismatch (table below), D4 the highest and D8 the lowest
at each corner. Mismatch moves each ratio by 0.58 % sigma once the shift common to the four is
removed, because the spread does not see that shift; the range of four such values stays below
5.31 sigma (3.1 %) in all but 0.1 % of parts. The 0.58 % comes from ten samples of the testmode
bench at tt on commit 197fe8b. This revision's ten samples below give 0.51 % (each sample's four
log ratios less their mean, against the same for the run without mismatch, over 30 degrees of
freedom), which ten samples cannot tell apart from 0.58 %, and the larger is kept. The 8 % limit
therefore leaves 1.8 to 2.1 % for mismatch, less than the 3.1 % term, so some good parts bin
mismatch.

The figures below come from the testmode bench with D2 from its extracted layout and the other
FDNRs and the mux from their schematics, run on commit 27bb802 (the circuit of the datasheet's
figures). The corner rows are the run
`signoff sim signoff/ladder.toml testmode --corner tt,slow,fast --samples 0 -j 3`, and the
mismatch figures come from the bench's ten samples at tt (`signoff sim signoff/ladder.toml
testmode --corner tt -j 5`). The table gives each FDNR's ratio as prod/bin.tcl reads it from the
corner's printed nulls (f0_2_hz to f0_8_hz).

| Corner | D2 | D4 | D6 | D8 | Spread | ftrim |
|---|---|---|---|---|---|---|
| tt | 0.970 | 0.994 | 0.973 | 0.937 | 6.0 % | 1 |
| slow | 1.617 | 1.646 | 1.611 | 1.551 | 6.2 % | 0 |
| fast | 0.544 | 0.562 | 0.550 | 0.530 | 5.9 % | 3 |

The ten mismatch samples at tt have spreads of 4.6 to 7.2 % and every one bins pass at code 1.
The slow corner's D4 ratio sits 9 % below the window's upper edge, and the fast corner's D8 ratio
3 % above its lower edge. The record above is the tt row's nulls.

## Trim code

The code is the ac bench's rule from tcl/trim.tcl, applied to the same four nulls. The mean
ratio of measured to nominal f0 is the resistor scale that restores the ladder, and the code
whose scale (0.88, 1.00, 1.12, 1.24) is nearest on a log axis is chosen.
