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
every RF and the bench ladder came out 29 % high. cells/make_fdnr.tcl and benches/loop.sp now use
the model's own body and head resistance. The planted fault tests/faults/rf2_length.patch repeats
this slip on RF2 and the test-mode bench catches it (d2_err_pct 23 % at tt).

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

## Passband and deviation from the ideal ladder (unmet)
Each FDNR now has a Q of about 10 at 3 kHz (fdnr bench), where the ladder needs about 100 for the
ripple and ideal_match rows. Recorded attempts at tt (ac bench, schematic):

| Attempt | ripple_db | ideal_dev_db | f3db_hz | stop_db | stable |
|---|---|---|---|---|---|
| full-band cancellation, no node capacitor | 1.80 | 5.13 | 2709 | 23.5 (old bench source) | no |
| 59 kHz cancellation, 2 pF, 4/2 mirrors | 3.30 | 4.66 | 2732 | 52.4 | yes |
| 59 kHz cancellation, 3 pF, 8/4 mirrors | 3.90 | 5.78 | 2648 | 47.9 | yes |

The loss comes from three places, all needed for stability or noise: the node capacitance
(39 mrad at 3 kHz for 2 pF), the TAAs' residual lag (23 mrad each) and the cancellation's
low-pass. The study above puts any stable FDNR of this topology at these currents well below the
Q that the ladder needs, so the two rows stay pending until the FDNR or its compensation changes.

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
