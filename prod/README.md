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
d2 1515.81
d4 1489.42
d6 1412.7
d8 1654.53
```

A missing, repeated, unknown or unreadable line stops the procedure with an error and a non-zero
exit, and the part gets no bin.

## Bins

| Bin | Condition | ftrim |
|---|---|---|
| pass | every ratio inside the process window and the spread within 6 % | printed |
| no_null | no null for one or more FDNRs, which are named | none |
| window_low, window_high | a ratio outside the window; the FDNR farthest outside is named | none |
| mismatch | the spread exceeds 6 %; the FDNR farthest from the median is named | none |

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
up to 2.8 % (slow corner). Mismatch adds 0.56 % sigma to each ratio, and the range of four such
values stays below 5.3 sigma (3.0 %) in all but 0.1 % of parts. Both figures come from the
testmode bench with the drawn D2, at tt, slow and fast without mismatch and in ten mismatch
samples at tt (`signoff sim signoff/ladder.toml testmode --corner CORNER`).

| Corner | D2 | D4 | D6 | D8 | Spread | ftrim |
|---|---|---|---|---|---|---|
| tt | 1.008 | 0.994 | 0.988 | 1.003 | 2.0 % | 1 |
| slow | 1.683 | 1.648 | 1.638 | 1.662 | 2.8 % | 0 |
| fast | 0.563 | 0.559 | 0.556 | 0.564 | 1.5 % | 3 |

The slow corner's ratios sit 7 % below the window's upper edge.

## Trim code

The code is the ac bench's rule from tcl/trim.tcl, applied to the same four nulls. The mean
ratio of measured to nominal f0 is the resistor scale that restores the ladder, and the code
whose scale (0.88, 1.00, 1.12, 1.24) is nearest on a log axis is chosen.
