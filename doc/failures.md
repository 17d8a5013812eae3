# Design failures

Each entry gives what failed, its cause and its fix. Figures are from schematic simulations through
`signoff sim`, at the corner named.

## Level shifter headroom at fs
At the crossing of ss, -40 C and avdd 3.6 V, and at fs, the first level shifter (pull-ups 0.42/2)
stopped switching between vddl 1.1 and 1.2 V, which is less than 30 % below the 1.62 V minimum. The
pull-ups were too strong against pull-downs driven at about 1.1 V. They were lengthened to L = 4, and
the shifter now switches down to vddl 1.10 V at ss and about 1.13 V at fs.

## Switch leakage read at ngspice's gmin
The first switch bench read 0.90 pA of off leakage at every corner. That was ngspice's default gmin
(1e-12 S across 0.9 V), not the devices. The bench sets gmin to 1e-15 and now reads about 1 fA at tt
and 0.45 pA at fast, 85 C.

## Bias: NMOS length past the model range
An NMOS drawn with L = 40 um had no model, because the kit's continuous models stop at L = 20 um.
It was redrawn as w = 0.42, l = 20.

## Bias: slow start-up at the slow corner
The first start-up device sat between n2 and n1. At slow, -40 C, n1 rose to 0.5 V and the body
effect held the device below threshold, so start-up took 371 us after a 1 us ramp. The device now
pulls n2 to avss, its gate lifted by a diode stack and pulled low by xs10 once the core runs
(2.7 us at slow).

## Bias: start-up stack current
With five diodes the start-up stack drew about 87 nA at fast once the core ran (0.72 V a diode).
Eight diodes bring it to about 0.1 pA.

## vmid follower noise
The vmid follower gave 857 nV/rtHz at 100 Hz, dominated by a small NMOS mirror. The mirror was
enlarged to w = 1, l = 20, which gives 615 nV/rtHz.

## vrf follower source current
The vrf follower's output stage sourced only 461 nA at slow, short of the 0.6 uA of RF current at
the band edge. Its output PMOS was widened to w = 26, which gives 744 nA at slow.

## Mirror ratios of narrow diodes
The 2 um wide bias diodes conduct more current per width than the wide mirror devices, so ratios
came out at about 0.65 of the width ratio. The output buffer draws 1.89 uA instead of the planned
2.9 uA, and the comments beside the devices give the simulated currents.

## RF and ladder lengths from the nominal sheet resistance
The first FDNR generator and loop bench sized res_xhigh_po_0p35 from 2000 ohm/sq, which ignores the
narrow body's width loss in the kit's model (7376 ohm per um of length at w = 0.35, not 5714), so
every RF and the bench ladder came out 29 % high. cells/make_fdnr.tcl now uses
the model's own body and head resistance. The planted fault tests/faults/rf4_length.patch repeats
this slip on RF4, and the test-mode bench catches it on row d4.

## TAA over-cancelled with equal followers
With both followers at 20/1 the series residual of the follower quad was -23.6 kohm, Ym led by
19 mrad at 3 kHz and the inner loop peaked 3.5 times when the residual was trimmed near zero. The
NMOS follower (body at source) has a larger slope factor than the PMOS in weak inversion (4.49 and
5.03 uS at 0.25 uA). The PMOS follower was narrowed to 2.5/1, which leaves +6.4 kohm at tt.

## vd oscillating on its own
vd rang at 436 mVpp with TAA1's input tied to vmid. The follower drains sat on mirror diode nodes
that move with the Cs current, and the gate overlap made the TAA input a negative capacitance
(-0.8 pF near 300 kHz) across RF. The follower drains now go to avdd and the output mirror is fed
from a separate NMOS copy (xk3).

## FDNR loop oscillating in the ladder and the test connection
With the follower cancellation at full bandwidth every FDNR oscillated at tt: the test connection at
1.2 Vpp near 2 to 3 MHz, the ladder nodes at 1.9 to 2.6 Vpp. The loop gain (about w^2 D times the
node impedance) is 60 to 100 dB above 1 from 100 kHz to 1 MHz, and each TAA's cancellation loop has a
lightly damped pole pair near 300 kHz that turns Ym by 180 degrees there. Attempts, each checked by a
transient of one FDNR in the test connection:

1. 2 pF and 20 pF from the node: still oscillating (361 mVpp and 147 mVpp at the node, 1.5 Vpp at vd).
2. Plain followers with fixed sinks and no node capacitor: 1.07 Vpp.
3. 0.5 pF across the mirror degeneration resistors: worse, vd oscillated again.
4. The sink gates of the cancellation through a 10 Mohm, 0.27 pF low-pass (59 kHz), so that the
   followers are plain above it, with 2 pF from each node to vmid: stable in both connections at tt
   (phase margin 33 to 50 degrees in the ladder). This is the design, now with 3 pF (below).

An eigenvalue study of the ladder with ideal-element FDNR macromodels (outside the project, numpy)
agrees: with one mirror pole per TAA at 5 to 20 MHz the ladder oscillates for every series
resistance from 5 to 80 kohm in the Cs path, and only about 20 pF at each node makes the plain
follower version stable.

## Output noise from the NMOS mirrors
The first stable netlist gave 686 uVrms at tt against 400. The sixteen largest terms were the NMOS
diode and mirror devices of the four TAA2s (150 to 183 uVrms each, flicker), which can carry only
0.2 V of degeneration because of the sinks' headroom. They were enlarged from 4/2 to 8/4, which
gives 355 uVrms at tt, 307 at slow and 390 at fast. The larger gate capacitance cut the FDNR loop's
phase margin to 15 to 24 degrees with 2 pF at the node, and 3 pF brought it back to 44 to 56 degrees
at tt.

## Passband and deviation from the ideal ladder, first netlist
Each FDNR now has a Q of about 10 at 3 kHz (fdnr bench), where the ladder needs about 100 for the
ripple and ideal_match rows. Recorded attempts at tt (ac bench, schematic):

| Attempt | ripple_db | ideal_dev_db | f3db_hz | stop_db | stable |
|---|---|---|---|---|---|
| full-band cancellation, no node capacitor | 1.80 | 5.13 | 2709 | 23.5 (old bench source) | no |
| 59 kHz cancellation, 2 pF, 4/2 mirrors | 3.30 | 4.66 | 2732 | 52.4 | yes |
| 59 kHz cancellation, 3 pF, 8/4 mirrors | 3.90 | 5.78 | 2648 | 47.9 | yes |

The loss came from three places, all needed for stability or noise: the node capacitance
(39 mrad at 3 kHz for 2 pF), the TAAs' residual lag (23 mrad each) and the cancellation's
low-pass. These are the three records of the ideal_match row (doc/attempts/ideal_match-1.md to
-3.md). The revised FDNR below recovers most of the loss.

## Stopband floor from the bench source
The first ac bench referred its input source to the IP's vmid pin, so the source's signal current
returned through vmid's 14 to 50 kohm and lifted the stopband to -30 dB. A source ahead takes vmid
as a DC reference through a high-impedance input, so the benches now copy vmid with a VCVS and
return the signal current to avss, and the stopband reads 48 dB at tt.

## TAA stuck with its followers off
The follower quad has a second operating point with no follower current: with no PMOS follower
current the copied sink is off, the NMOS follower's source floats up and holds the PMOS follower off.
The loop bench's operating point found it at fast (both Cs plates at avdd, the FDNR nodes near a
rail), and the whole filter reached it on a 1 ms supply ramp at tt, with the FDNR nodes stuck at 2.7
to 3.0 V. A 20 Mohm keep-alive resistor at each NMOS follower's source removed it but raised the
cancellation residual (ideal_dev_db from 5.8 to 8.5 dB). A 100 Mohm one kept the response, but its
body capacitance on the follower's source cut the FDNR loop margins at tt to 6 to 16 degrees. The
keep-alive is now a small NMOS (0.42/4) whose gate sits on the cascode bias's degeneration node, a
few nA with little capacitance: every FDNR node ends within 114 mV of vmid at tt and 165 mV at slow
for both supply ramps, and the loop margins at tt are back at 32 to 50 degrees.

## Stopband floor from the node capacitors
With the FDNR node capacitors returned to vmid, their signal current made vmid carry -55 dBV near
230 kHz and the stopband read 47.9 dB at tt. Returned to avss they read 70.8 dB on the same
netlist. Every node capacitor now goes to avss.

## Systematic offset of TAA2's output paths
The PMOS output copy xo2 ran 0.98 % below its diode xu2, because their drains sat at 2.59 V and
1.75 V. Each TAA2 then put -1.6 nA into the ladder's 17 Mohm, and the four together set out 111 mV
below vmid. xu2 now has its own cascode at the output cascode's gate, and the NMOS copy xk3 is
cascoded like the output sink. The systematic output current fell to 6 pA and out sits within
0.1 mV of vmid at tt (ac bench).

## Follower width and the cancellation residual
At 0.3 uA the PMOS followers at 2.5/1 left 14 kohm of residual and 38 mrad of lag per TAA at 3 kHz.
Wider PMOS followers over-cancel the NMOS followers' 1/gm. At 8/1 and 20/1 the FDNRs oscillated
at tt, and at 5/1 they oscillated at ss and -40 C (kick test of the whole filter, 3 pF node
capacitors). The PMOS followers are 4/1. Their inversion coefficient is 0.18 to 0.22 (bias bench),
above the 0.1 that the gm tracking asks for; wider followers were not tried again after the loop
compensation below was added.

## Keep-alive sinks at 85 C
The keep-alive sinks had their gate on the cascode bias's degeneration resistor node. That node
rises with the bias current, so at 85 C the sinks grew from about 3 nA to 40 nA. The extra NMOS
follower current is not copied from the PMOS side, so the cancellation residual grew from 2 to 20
kohm and the passband drooped: ripple 3.57 dB at fast against 1.86 at tt. The sinks are now a 1/20
copy of a diode in the cascode bias (xkd), and the residual moves only from -1.9 to +6.2 kohm for
a bias of 80 to 120 nA. Ripple at fast fell to 1.51 dB.

## Output cascodes in triode at fast
The PMOS diode's cascode and the output cascode took their gate from vcp, the follower current
sources' cascode bias. At fast (85 C, 3.6 V, 1.4 times the typical bias) that put xu2 and xo2 at
15 mV across, in triode, and Ym fell by 8 %, so every test-mode null read D 17 % low. The output
side now takes its gate from vco, 0.2 V below vcp through a resistor in the same bias branch; Ym
is within 1 % at fast.

## Offset under mismatch
Under mismatch the output sat up to 445 mV from vmid (ac bench, tt, 8 samples on the schematic),
and one thd sample went to 1.6 V. A TAA's output current at dc is the difference of its two sides'
follower currents, so each TAA2 put 5.9 nA (one sigma, taa bench) into the ladder's 17 Mohm. The
resistors that set or copy the side currents are now 1.41 um wide, and the PMOS mirror is 6/2, for
3.0 nA sigma. The PMOS mirror at 8/4 gave 2.4 nA but cost 7 degrees of FDNR loop margin.

## Start-up latch on a slow ramp
On a 1 ms supply ramp at tt the filter with the drawn fdnr2 settled with node d2 at -0.56 V. The
start-up diode stack held the bias core off until avdd reached 2.3 V, and then everything turned on
within microseconds. The TAAs, still short of headroom to source, pulled d2 below avss; there the
test bus's NMOS switches, whose gates sit at avss, turned on and held the cluster down. With five
diodes instead of eight the core starts near 1.9 V and the nodes follow the supply up: the startup
bench now ends with every node within 2 mV of mid-supply at all three corners on the schematic.

## FDNR passband: three recorded attempts on the revised FDNR
Each attempt was run at tt on the schematic with `signoff sim signoff/ladder.toml BENCH --corner tt
--samples 0 --schematic` (ac with its trim search, thd for the gain, noise, power), on a copy of the
tree holding that attempt's cells and the beta-multiplier bias. Stability was checked by a 20 nA,
2 us kick into each FDNR node of the whole filter, and for attempt 3 by the loop bench.

| Attempt | ripple_db | ideal_dev_db | stop_db | gain_db | vn_uvrms | power_uw | loops |
|---|---|---|---|---|---|---|---|
| 1. audio-band cancellation re-tuned with the node capacitors on avss: followers at 0.3 uA, PMOS follower 4/1, 3 pF at each node | 3.94 | 6.15 | 71.2 | -8.13 | 300 | 70.5 | stable |
| 2. lead-lag at TAA2's input (r1 2 Mohm with 20 pF across it, r2 8 Mohm to vrf), 5 pF at D2 to D6, 0.2 pF at D8 | 2.96 | 3.55 | 65.9 | -8.23 | 298 | 70.5 | stable |
| 3. as 2, with 1.5 pF across each signal-path mirror degeneration resistor, and 40 kohm in series with each node capacitor | see below | | | | | | |

Attempt 3 is the design. With 2 pF at every node it read 0.97 dB of ripple and 1.11 dB from the
ideal ladder, but the loop bench gave only 3 to 13 degrees of margin. The 40 kohm in series with
the node capacitor puts a zero near the loop's crossover and added about 20 degrees at equal
capacitance. The node capacitors were then sized for about 45 degrees in the ladder at tt (2.9,
3.1, 3.8 and 2.5 pF at D2, D4, D6 and D8 on the schematic), which costs the passband. The drawn D2
then needed 6 pF (below). A lower impedance level (C0 doubled) was studied on the macromodel only
(analysis/ladder_macro.sp, zs=2). The FDNR's conductance above the TAAs' pole grows as the
impedance level falls, so for the same loop margin the node capacitors must double. With them
doubled the macromodel gave 1.70 dB of ripple against 1.54 at the nominal level (lead-lag, 40 kohm
behind each node capacitor, poles at 10 MHz). The macromodel only tells whether a step response
diverges, so equal margin was taken from the loop gain and not shown. The PMOS-load TAA was not
tried.

## FDNR loop margins and the vd pole
The lead-lag's resistor bodies (about 1.9e-20 F per ohm) put about 0.19 pF on vd, whose resistance
is set by D at about 1.5 Mohm: a pole near 580 kHz inside the FDNR loop, which cut the margins.
Halving the lead-lag's impedance gained only 3 degrees and cost 0.7 dB of ripple, so the series
resistor at the node capacitor is the fix kept.

## FDNR loop margins with gain margin: three recorded attempts
The loop bench prints phase margin at every unity crossing and gain margin at every -180 degree
point from 20 kHz up. Before these attempts (commit e01bfa3, drawn D2 with its wells, at tt) D2 read
16.0 degrees and 8.95 dB, D4 53.3 degrees and 8.71 dB, D6 55.6 and 8.77, D8 51.3 and 17.2, and
D8's test connection 8.57 dB; the ac bench read 2.15 dB of ripple, f-3dB 2501 Hz, stopband 71.6 dB
and -6.45 dB of gain at tt, and 62.9 dB of stopband at fast, where D2's loop peaked near 326 kHz.
The gain margin of D4 and D6 is set by the TAA mirror poles at a few MHz: the phase passes -180
degrees at 2.5 to 3 MHz whatever the node network does. Each attempt was run on a scratch copy of
the tree with `signoff sim signoff/ladder.toml BENCH --corner C --samples 0` (drawn D2).

| Attempt | loop margins | ripple_db | f3db_hz | stop_db | gain_db | vn_uvrms |
|---|---|---|---|---|---|---|
| 1. node capacitors three times larger at D4 to D8 behind 20 kohm, 24 to 36 pF at D2 behind 60 kohm | every loop met at tt, slow and fast: 51.7 degrees and 13.5 dB at worst, at fast | 7.54 | 1842 | 38.4 | -12.0 | 235 |
| 2a. Rz alone at D4 to D8 (20 kohm, node capacitors unchanged) | D4 44.2 degrees and 11.5 dB at tt; 15 kohm gave 39.4 degrees and no more gain margin | not run | not run | 71.5 | not run | not run |
| 2b. less lead (r1 1 or 0.5 Mohm), or 0.5 pF feed-forward from the node to vi | D8 32 degrees with the feed-forward capacitor | not run | not run | 53.0, 49.5; 47.6 | not run | not run |
| 3. lead-lag 3 and 7 Mohm (gain 1.43) on every FDNR, node capacitors 1.5 to 2.3 times larger at D4 to D8 (7.4, 9.1 and 9.0 pF behind 20, 20 and 25 kohm; D8 later 16 pF) and 20 pF behind 90 kohm at D2 | every loop met at tt, slow and fast: 46.8 degrees and 11.0 dB at worst | 3.89 | 2495 | 74.0 | -8.77 | 274.5 |

- Attempt 1's node capacitors are admittance jwCn at the transmission zeros, which filled the
  nulls: the stopband fell to 38.4 dB, and no refit of the passive ladder gets a null back.
- In attempt 2a a larger Rz lifts the loop gain at the -180 degree point as much as it adds
  phase at the crossover. In 2b the lead that less r1 removes is what holds the nulls: the lead
  cancels the TAAs' lag near the transmission zeros.
- Attempt 3 is the design. More lead lets a larger node capacitor pull the crossover down without
  filling the nulls. D2 needs the most, because its drawn cell carries about 0.5 pF of wiring on
  vi and 0.3 pF on vd, a pole near 200 kHz inside its loop (extraction of fdnr2): with 6 pF behind
  40 kohm it read 13.2 degrees, 9 pF behind 80 kohm 38.9 degrees, 12 pF behind 80 kohm 46.5
  degrees (28.9 and 34.1 degrees at fast), 16 pF behind 100 kohm 44.5 degrees at fast with 10.2
  dB in the test connection, and 20 pF behind 90 kohm 47.5 degrees and 11.6 dB at fast. At D8,
  40 kohm behind 6 pF gave 46.0 degrees but 8.1 dB in the test connection at fast, and 25 kohm
  behind 6 pF 44.9 degrees; 9 pF behind 25 kohm gives 46.8 degrees and 12.2 dB. The
  TAA headroom change (sinks at 0.9 of their degeneration) cost D8 about 2.5 degrees at fast
  against the same compensation on the former TAA.
- Attempt 3's figures in the table are the circuit before the predistortion, with D8 at 9 pF
  (ac and noise at tt on commit 02f31ef). With the predistorted ladder the output termination
  fell from 27 pF and 35.7 Mohm to 36 to 45 pF and 6.3 to 6.8 Mohm, and D8 read 43.3 degrees at
  fast with 9 pF; 12 pF behind 25 or 30 kohm read 44.7 and 45.3 degrees, and 16 pF behind 25
  kohm 46.6 degrees and 13.0 dB (scratch copies with the study's ladder values). D8 took 16 pF,
  and the predistortion was run again on it.
- With that ladder (commit 942632c) every loop met 45 degrees and 10 dB at tt, slow and fast,
  46.8 degrees and 11.0 dB at worst, but the test-mode bench read D2 14.2 to 16.2 % low and D8
  12.2 to 13.0 % low at the three corners, against 10 %, and d_mismatch 14.3 to 15.3 %. In test
  mode the node capacitor sits beside the FDNR at the null: the arm is 1/(-w^2 D + j w Cn), so
  near 1.5 kHz 20 pF carries about as much current as the FDNR itself, the null moves up and
  becomes a shallow dip (a lone arm in series with Rtest reads D 19 % low at 20 pF, 16 % at 16 pF
  and 9 to 10 % at 12 pF, by arithmetic). D2 and D8 now take 12 pF, behind 80 and 30 kohm, and
  the predistortion was run again: D reads -0.6 to -7.3 % over the corners (testmode bench,
  commit bf0bcee). D8 keeps 45 degrees and 10 dB everywhere, and D2 falls to 44.5 degrees at tt
  and 34.7 at fast (52.3 at slow); fdnr2_pm and fdnr2_pm_test stand in signoff/pending, with the
  redrawn D2 cell as their planned fix.
- The design's margins (loop bench, drawn D2, commit bf0bcee): at tt D4 53.9 degrees and 13.5
  dB, D6 57.5 and 14.0, D8 51.8 and 17.5, D2 44.5 and 11.8; at fast D4 47.6 and 12.2, D6 51.4
  and 12.7, D8 50.0 and 16.7, D2 34.7 and 11.9; at slow D2 52.3 degrees and 12.1 dB. In the test
  connection D4 to D8 keep 47.2 degrees and 11.3 dB or more, D2 42.6 degrees at tt and 33.1 at
  fast. Noise at tt went from 298.9 uVrms before the attempts to 274.5 with attempt 3 alone, the
  stopband at fast from 62.9 to 74.9 dB, and the drawn D2 from 217,800 to 273,680 um2 with 20 pF
  (265,660 um2 with 12 pF, CI run of commit 7ec4a54).
- The ring row (movement of each FDNR node and vd 50 to 100 us after a 2 mV input step) read
  0.49 mVpp at fast before the predistortion and 1.002 mVpp after it, against 1 mVpp, on D2's
  node. A scratch run of the same deck with D2's node written out (a copy of the loop bench's
  step deck at fast, on the study's values) has the node's lowest value at the window's start
  and its highest at its end: a drift of the filter's own step response through the lower-
  impedance ladder, not a loop's ring, which would alternate. The row stands in signoff/pending.

## Predistortion fit: terminations and the solver's stopband
- The fit on the compensated arms with the terminations held to 8 and 4 units (72 and 36 pF)
  left 1.91 to 1.94 dB of ripple in the solver, and 1.94, 1.97 and 1.94 dB on transistors at tt,
  slow and fast (ac bench on a scratch copy), with the gain at the fit's -6.8 dB bound. The node
  capacitors now make each arm a capacitor below about 1 kHz, a loss that varies across the
  passband and that only a larger input termination wins back.
- With room for 16 input units the solver reached 0.72 to 0.75 dB, and with room for 24, 40 or
  100 it took 22 units and reached 0.57 to 0.67 dB. On transistors the 16 and 22 unit fits read
  0.72 to 0.80 and 0.56 to 0.71 dB of ripple, but 67.7 to 69.7 dB of stopband, against the
  solver's 72.0 to 74.7. The worst point at slow is the first stopband lobe near 4.9 kHz, at tt
  a rise near 124 kHz where vmid's own movement, which the solver takes as a fixed measured
  vector, adds in phase to the ladder's output. Near the nulls the arms are not one-ports, so
  the solver's stopband is off by up to 5 dB either way once the values move.
- Twice the vmid reservoir (240 pF) on the 22 unit fit moved the stopband at tt from 68.4 to
  70.5 dB but at slow from 67.7 to 67.0 dB, so the reservoir stays at 120 pF.
- The fit now holds the solver's stopband at 75 dB. Targets of 75, 77 and 79 dB gave 0.69 to
  0.81, 0.97 to 1.01 and 1.57 to 1.64 dB of ripple in the solver; on transistors 75 dB read
  0.68, 0.85 and 0.80 dB of ripple and 72.0, 71.4 and 73.0 dB of stopband at tt, slow and fast,
  and 77 dB read 1.00, 1.04 and 0.97 dB with 72.9, 72.3 and 73.7 dB. The design takes 75 dB. These
  runs were on D8 with 9 pF; with D8's 16 pF (above) make predistort took 40 input units (362
  pF, the bound) and 4 output units (36 pF), 0.73 to 0.85 dB of ripple in the solver.
- The fit's dead-arm check compared each arm at 1 kHz with the bare 1/(s^2 D), and stopped on D2
  once its 20 pF node capacitor, whose reactance at 1 kHz is below the FDNR's, pulled the real
  part to 0.43 of it. It now compares with D beside the arm's own node capacitor.

## Signal on vmid at fast, after the predistortion
- vmid_quiet read -73.3 dB at fast against -80, at 5.01 kHz, the bottom of its window, with the
  predistorted ladder (signoff sim of the benches on commit 942632c). The vmid_signal bench ran at
  trim code 1, where fast's band edge sits near 4.4 kHz, so 5 kHz was still near the passband
  and the output termination returned a large current into vmid. The part runs at fast at code
  3. The bench now picks its production code as the thd bench does (R35): -84.0 dB at fast, code
  3 (scratch run of the bench on commit 942632c's ladder).

## vrf's impedance in the stopband
With the drawn FDNR D2 in the ladder the stopband fell to 66.6 dB near 530 kHz. The TAA2
references and the lead-lag return to vrf, whose follower had only 0.3 pF of load; 60 pF on vrf
raised the floor to 74 dB (75.6 dB with the MIM and the follower's compensation raised to 7.9 pF,
as vmid's). vmid_pm, the worse of vmid's and vrf's margins, reads 65.5 degrees at tt.

## Drawn FDNR D2: the lead-lag capacitor's bottom plate
The extracted fdnr2 carries 0.21 pF from the lead-lag capacitor's bottom plate (vi) to the
substrate and 54 fF more on vd. Its conductance at 417 kHz fell from 32 to 3.7 uS, the stopband
from 80.8 to 66.6 dB (before the vrf capacitor) and the ripple from 1.94 to 2.38 dB at tt. The
schematic of the other three FDNRs does not carry this capacitance.

## Drawn FDNR D2: loop margin
With the node capacitor of the schematic (2.9 pF) the extracted fdnr2 had 13.5 degrees of loop
margin in the ladder at tt, 9 in the test connection, and 10.5 and 5.5 at fast, where the stopband
fell to 57 dB at 550 kHz. Besides the lead-lag capacitor's bottom plate, the extraction shows the
two TAAs' Cs plates coupled (44 fF from TAA1's x2 to TAA2's x2), because both Cs share one
common-centroid array. The drawn D2's node capacitor is now 6 pF: 39.7 degrees at tt, 36.1 at
fast, stopband 73.0 and 71.9 dB, at a cost of ripple (3.3 dB at tt against 1.9 with the schematic
D2). Separate Cs arrays for the two TAAs, with the lead-lag capacitor's bottom plate on the
lower-impedance side, are the next layout step.

## Well junctions from the kit's diode model

- With the kit's pw2dn diode on the follower wells, the bias bench read 9.6 uA in a follower
  biased at 0.3 uA. A lone diode at 2.5 V of reverse bias showed the cause: its terminal current
  came in steps of 7.6 uA (2^-17 A) for some areas, with no current at the other terminal. Its
  series resistance scales to about 1e-10 ohm under the kit's scale option, and the matrix loses
  the precision of every current through it. cells/wells.spice gives the junctions as fixed
  capacitances from the same model's cj and cjsw at the typical bias.
- The kit's diode in the TAA schematic failed LVS of the drawn fdnr2, since Magic extracts no
  p-well to deep n-well junction. The TAA brings its wells out as ports, and the FDNR cells that
  are not drawn hang the junctions on them.
- With the junctions in, the loop bench at tt read 30.4 and 28.7 degrees for D4 and D6 in the
  ladder (44.9 and 43.6 before) and 20 to 27 degrees at fast. The loops cross near 2.2 MHz, and
  the 50 and 35 fF put a pole near 30 MHz on each of the four follower sources in the loop.
  The node capacitors of D4, D6 and D8 went up 1.6 times, to 5.0, 6.1 and 4.0 pF: 46.6, 40.8 and
  57.7 degrees at tt (D4 and D6 in the ladder, D8 in the test connection), with the ripple at tt
  up from 3.31 to 4.23 dB and the gain at 1 kHz from -8.28 to -8.97 dB (ac bench, tt, extracted
  D2). The drawn D2 keeps 6 pF, and its extracted netlist has no well junction, so its margin in
  silicon is expected below the simulated 39.7 degrees.

## TAA headroom at slow and fast

- The taa bench's saturation margin over the +-0.4 V input range read -45 mV at slow (the
  follower sources' cascodes xpc1 and xpc2) and 43 mV at fast (the sources xps1 and xps2), with
  0.45 V on the sources' degeneration. The degeneration is now 0.31 V (xrpb, xrpb1, xrps1 and
  xrps2 shorter by the same ratio, so the currents keep their ratios), vcp sits higher and the
  output cascodes' gate lower: 214, 62.5 and 70.3 mV at tt, slow and fast. Output noise at tt
  went from 293 to 288 uVrms (noise bench, tt), since the sources' noise is not what leads it.
- With xrpb1 left at 0.45 V while xpb moved to 0.31 V, the cascode bias current fell and the
  output cascode xoc2 read 30 mV at slow: every resistor on the ib gate moves together.

## TAA headroom over the wider input range
- Over mid-supply plus and minus 0.45 V the taa bench read 15.8 mV at slow, with the follower
  sources' cascodes xpc1 and xpc2 at the top of the range (xoc2 19 mV), and 70 mV at fast, where
  xu2 and xo2 kept 70 mV. The pmos cascode bias branch ran on a vgs over xrnd, about 100 nA at
  slow and 107 nA at fast, while the drops that vcp and vco must follow scale with ib (68 to
  140 nA), so vcp and vco sat too low at slow and too high at fast.
- Shortening xrpd from 867 to 760 um raised the top margin at slow to 102 mV, but xu2 and xo2
  fell to -1 mV at fast and xps1 and xps2 to 19 mV. No fixed split of xrpd and xrco fits both
  ends of the corners with that bias current.
- The branch now carries a cascoded copy of ib (xnd over xkn, a copy of xkd), with xrpd at
  897 um and xrco at 383 um. The top devices keep 197 mV or more at slow and fast, and the
  sinks xk1 and xk2 at the low end of the range became the limit: 43.8 mV at slow.
- Halving the nmos mirrors' degeneration gave the sinks 162 mV at slow, but the output noise at
  tt rose from 279.5 to 442.6 uVrms (noise bench). 0.8 of it on mirrors of 1.5 times the area
  (12/4) held the noise at 288.6 uVrms, but the larger gates cost the fdnr loops 2.6 to 5.5
  degrees and 1.3 to 1.8 dB at tt, and at fast D4 fell to 36.8 degrees and 8.7 dB.
- The mirrors keep 8/4 and carry 0.9 of their former degeneration (629 um): 191.3, 67.1 and
  213.3 mV at tt, slow and fast (taa bench, schematic), and 298.9 uVrms at tt against 279.5
  (noise bench, drawn fdnr2), inside the 20 uVrms that a change may cost without mirror area.

## Layout script
- Writing the TAA's GDS before fdnr2's in one Magic session left the resistors without their
  implant layers in the second file, so LVS saw res_generic_po and KLayout reported urpm.1a. Only
  fdnr2's GDS is written, once.
- Tcl's integer division placed pieces 0.5 um off and caused n-well spacing errors.
- Folded resistors with off-grid lengths drew slivers (poly.9, poly.1a); segment lengths are
  rounded to 0.01 um.
- Folded resistors extract longer than drawn (81.59 um for 80); each segment is cut by 1.2 um plus
  0.129 um per bend.
- Floating dummy MIMs made the extracted operating point singular and D came out with the wrong
  sign; every dummy is tied to avss.
- Magic counts the metal 4 over metal 3 inside a MIM as wiring, 1.1 pF across each Cs, which put
  D at +10.6 % at tt. The top-plate contact now covers 10 % of each unit, and D reads +2.8 %.
- The 1.41 um resistors are drawn as two series halves in common centroid. Their inner nodes
  connect only to resistor bodies, and there the operating point's first Newton pass drove the
  kit resistor's voltage coefficient into overflow, so the ac bench at tt lost every row. The
  benches now start the operating point with gmin stepping (.option noopiter in benches/dut.inc
  and benches/fdnr_d.sp). With 45 um segments the faulted fdnr_d run overflowed the same way; the
  segments are 40 um, which passed, but with no margin that was shown.
- A deep n-well 2.5 um from a PMOS group's n-well broke nwell.7 (4.5 um); the isolated-well group
  sits at its row's end.

## Bias
- The start-up device gated from the core's NMOS gate out-pulled the diode stack at slow, and the
  operating point settled with the core at 12 pA. It is gated from the sink gate vbn.
- With gmin at 1e-15 the bias bench's operating point failed at slow and fell back to a transient
  one (outputs 32 nA against a 67 nA core). The bench keeps the default gmin and cross-checks its
  currents.
- The slope factor read as 1 + gmbs/gm gave gm n UT/I of 0.67 in deep weak inversion, because the
  kit's nfet slope factor is about 2.2. n is read from the device's own gm/I at a hundredth of its
  current.
- 32 um2 sink devices gave a 2.2 % sigma spread across the outputs; 128 um2 gives 1.2 %.
- On a 1 ms ramp the trapezoidal rule threw vmid to -0.87 V in one 5 us step at slow. The
  start-up step is held to 1 us.
- With the supply at 0 V the start-up bench's operating point converged at slow to a false state
  with 79 mA in avdd. The run starts from all nodes at 0 V.

## Benches
- The buffer bench's margin, 180 degrees plus the phase at the crossing with no other check,
  passed a buffer with its tail current at zero at 239 degrees. The margin is now measured by
  measure::phase_margin, which requires over 20 dB at the lowest frequency and exactly one
  crossing, and the dead buffer is a unit test case.
- A first version of that proc rejected loops whose phase at the lowest frequency was beyond 90
  degrees, which hid the unstable D8 test loop. It now follows the phase from the first point and
  rejects only margins above 180 degrees.
- A .nodeset line that names only missing nodes aborts an ngspice run; the loop bench renames its
  nodesets to the opened cell's nets.
- The test-mode bench's lone Rtest fell out of step with the mux's 4 Mohm and D read +219 %.
- ngspice resets every alter on reset, so the ac bench's trim search first ran its test-mode
  sweeps with the filter input still driven and picked code 2 at tt. The sources are set again
  after each reset.
- ngspice does not expand a variable name built from a loop variable ($rt{$n}); the fdnr bench
  spells out each FDNR.
- At one tt mismatch sample the ac bench's trim search found no D8 test-mode null: its sweep fell
  smoothly from 9.6 Mohm at 250 Hz. The operating point of that state was a spurious solution of
  the kit's res_xhigh_po: units of the extracted fdnr2's rf serpentine carried up to 190 V, where
  the voltage coefficient makes the body a negative resistance, with vrf at -0.70 V and 4.3 mA
  flowing into avdd. The same state reached the normal point from another order of the same
  deck, so gmin stepping was landing on it by chance. benches/fixture.inc now also sets nodesets
  on each FDNR's rf taps (r1, r2), vi and nz, and the ac bench checks each state's operating
  point (vmid, vrf and the test pin within 0.3 V, 5 to 60 uA in avdd) before its sweep. The
  sample's D8 null is at 1661 Hz (`signoff sim signoff/ladder.toml ac --corner tt --samples 3`).

## Model filter oscillating in transient
- The fitted TAA card at tt and slow has a negative omega_c, and as the specification's zero in
  the right half-plane it lets Ym rise above 1/tau without limit. The filter of model TAAs then
  left vmid by 1.79 V within 5 us of a quiet start, so the model bench's f-3dB was the AC of a
  circuit that does not settle.
- A second pole at -omega_c in place of the zero has the same phase in the band, and oscillated
  too (1.47 V within 100 us of a 10 mV input step at tt).
- va/taa.va now folds a negative omega_c into the lag, tau less 1/omega_c, and keeps a positive
  one as the zero. The model bench runs the step on the filter of model TAAs and requires out to
  stay within 50 mV of vmid: 0.35 mV at tt and 0.76 mV at fast.

## Signal on vmid at fast
- vmid_quiet read -78.4 dB at fast against -80 (met at tt and slow). The peak sits near 400 kHz,
  far above the vmid follower's 17 kHz crossover, so neither twice its tail current (-78.4 dB)
  nor twice its output stage (-78.6 dB) moved it (scratch copies of the vmid_signal run at fast).
- Twice the reservoir, 120 pF on vmid, reads -84.1 dB at fast, -86.6 at tt and -88.1 at slow.
  The vmid follower's margin at fast went to 68.7 degrees, and vmid_pm, the worse of vmid's and
  vrf's, is unchanged at 65.2 degrees. The cost is 60 pF of MIM, about 30,000 um2.

## Passband: the bleed path and the terminations
- With RB = RA + RL1 + RL3 + RL5 + RL7 the DC gain is -6.0 dB, while the node capacitors, which
  are shunt capacitors of the transformed ladder and so a flat loss, hold the passband near
  -9 dB. Most of the 4.2 dB of ripple was that step between 50 and 500 Hz, not the band edge.
- RB alone set for a DC gain equal to the passband's (21.5 Mohm) read 1.17 dB of ripple at tt on
  the schematic D2, and the gain stayed at -8.9 dB. Scaling RL1, RL3, RL5 or RL7, or RL2, RL4 and
  RL6 together, by 0.95 moved the ripple by 0.06 dB at most, and RA halved without RB read 3.56 dB.
- Terminations of unequal capacitance win the flat loss back. Input and output units of 4 and 3
  read -7.8 dB and 1.10 dB, 5 and 3 read -6.9 dB and 1.19 dB, 6 and 4 read -7.4 dB and 1.40 dB,
  and 6 and 3 read -6.2 dB and 1.28 dB, each with RB set for the matching DC gain. These are
  scratch runs of the ac bench at tt on the schematic D2.
- The design takes 6 and 3 units (54 and 27 pF) with RB at 35.7 Mohm. With the drawn D2 the ripple
  reads 1.52, 1.48 and 1.75 dB at tt, slow and fast, and the 1 kHz gain -6.5 dB at slow (thd
  bench). What is left is the FDNR loss at the band edge, from 2 kHz to 0.9 f-3dB, which none of
  the ladder's own elements moved.
- A second tt mismatch sample, after the terminations changed, reached the same spurious state
  of the extracted rf serpentine at code 1 with no FDNR selected, in spite of the nodesets, and
  source stepping failed on it. Gmin stepping that stops at 1e-11 S reaches the normal point
  (out 1.739 V against 1.730 V at 1e-10 S). The ac and loop benches now take that as a third
  try, and say so in their logs. That sample's figures carry gmin at 1e-11 S. The ac bench also
  allowed out only 0.3 V from vmid, which a real output offset under mismatch can exceed, so it
  now allows 0.8 V.

## Predistortion solver against the ac bench
- The ladder solver missed the ac bench by 0.0100 dB at tt (code 1) and 0.0224 dB at slow (code 0)
  in the passband, and by 0.0002 dB at fast (code 3, every trim switch open). Current balance at
  each ladder node, taken with the arms run's own node voltages, left the same 7 fF at every node
  that has a closed trim switch on it. A closed tgate driven from its first terminal loads it
  with 24.5 fF, driven from its second with 19.2 fF (lone tgate at tt), because the MOS
  capacitances are not reciprocal, and the solver had put the first figure at both ends.
- The lone switches are now driven from each end in turn and each end of a segment's switch
  carries its own load: 0.0021, 0.0003 and 0.0002 dB at tt, slow and fast (make predistort on the
  ladder of commit e01bfa3).
