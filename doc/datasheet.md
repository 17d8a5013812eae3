# yucladderfilter

yucladderfilter is an eighth-order elliptic low-pass filter that removes alias bands ahead of the
8 kS/s converter of a microcontroller's voice channel. It is built on SKY130 with the 5 V devices
(g5v0d10v5), runs from a 3.15 to 3.6 V analog supply at about 70 uW, and takes its select and trim
inputs from 1.8 V logic.

The filter is a minimum-capacitor LC ladder (0.5 dB-ripple prototype, 3 kHz ripple edge) turned by
the 1/s impedance transformation into resistors, two terminating capacitors and four grounded
frequency-dependent negative resistors (FDNRs). Each FDNR is two transadmittance amplifiers (TAAs)
and a resistor RF, with D = 4 Cs^2 RF. Each TAA is a complementary source-follower quad whose
24 pF MIM source-degeneration capacitor Cs makes its transadmittance 2 s Cs. A two-stage Miller
buffer drives the converter's 5 pF sampling capacitor. A test mode places one FDNR at a time in
series with an on-chip 4 Mohm resistor at the test pin, where a tester finds its series null, and
a sequencer steps through the four FDNRs in 82 ms.

## Block diagram

```
              RA                                                          RB
 in ──┬──────/\/\──────┬─ RL1 ─┬─ RL3 ─┬─ RL5 ─┬─ RL7 ─┬────────/\/\────── vmid
      └──── 1.5 C0 ────┘       │       │       │       ├────── 0.75 C0 ─── vmid
                              RL2     RL4     RL6      │
                             [sw2]   [sw4]   [sw6]   [sw8]──► buffer ──► out (5 pF)
                              D2      D4      D6      D8
 test ──┬── Rtest ── test side of the selected swN
        └── Rbleed ── vmid

 FDNR:  node ─► TAA1 ─► vd ── RF ── vrf
        vd ─► lead-lag ─► TAA2 ─► node,  node ── 40 kohm ── Cn ── avss
```

| Block | Function |
|---|---|
| ladder | RL1 to RL7, RA, RB and the terminating capacitors (54 pF at the input, 27 pF at the output), each resistor trimmed by ftrim |
| FDNR D2 to D8 | TAA1 into RF, a lead-lag (2 Mohm, 20 pF, 8 Mohm) into TAA2, TAA2 back to the node, and a 4.0 to 6.1 pF node capacitor behind 40 kohm for loop margin. Each TAA draws 2.1 uA at tt. |
| bias | self-biased beta multiplier (K = 8) in weak inversion with start-up, eleven cascoded 100 nA sinks |
| buffer | two-stage Miller amplifier in unity gain |
| vmid | divider and two followers: vmid (the ladder's ground, 120 pF) and vrf (RF returns, 60 pF) |
| test multiplexer | four switch pairs with level shifters, Rtest (4 Mohm) and Rbleed (10 Mohm) |
| sequencer | steps sel through D2, D4, D6 and D8, synthesised on sky130_fd_sc_hd |

The whole filter draws 21.4 uA at tt, 3.3 V (ac bench).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| in | input | avdd | filter input, about mid-supply, 400 mVpp full scale |
| out | output | avdd | buffered output to the converter, 5 pF load, read against avss |
| vmid | output | avdd | mid-supply reference, also a DC reference for the source ahead |
| test | inout | avdd | test pin, held at vmid through Rbleed |
| sel0 to sel3 | input | vddl | FDNR select (D2, D4, D6, D8), one-hot in test mode, all low in normal operation |
| ftrim0, ftrim1 | input | vddl | frequency trim code 0 to 3, code 1 is nominal |
| avdd, avss | supply | | analog supply and ground |
| vddl | supply | | logic supply |

The sequencer's ports are listed under Test mode.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd | 3.15 | 3.3 | 3.6 | V |
| vddl | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Input, 1 kHz | | | 400 | mVpp |
| Source resistance | | 1 | | kohm |
| Load on out | | 5 | | pF |
| Sequencer tick | | 1.024 | | kHz |

The input must be biased at vmid. The test bench drives it from a source whose DC level follows
vmid and whose signal current returns to avss.

## Characteristics

The figures below come from the CI run of commit 01e1be3 (`signoff run signoff/ladder.toml` in
.ci/run on a clean clone). Transistor figures are from the schematic. Runs of the whole filter
simulate FDNR D2 from its extracted layout (marked S+E), and block benches run their block alone
(marked S). Schematics carry estimated wire loads. tt is 3.3 V and
27 C. slow is ss, 3.15 V, -40 C with high passives, and fast is ff, 3.6 V, 85 C with low passives.
Each run picks its trim code from its own test-mode nulls (code 1 at tt, 0 at slow, 3 at fast).
The mismatch column gives the range over the fixed-seed samples at tt (ten, or eight for THD).
One of the ten ac samples reached its operating point only with gmin at 1e-11 S
(doc/verification.md), so its figures carry that gmin.
Rows marked "not met" are open and are listed under Open items.

| Parameter | Condition | Limit | tt | slow | fast | Mismatch | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Passband ripple | 20 Hz to 0.9 f-3dB, peak to valley | at most 1.0 dB | 1.52, not met | 1.48, not met | 1.75, not met | 1.48 to 1.61, not met | S+E | ac |
| f-3dB | at the trim code | 2.3 to 3.9 kHz | 2832 Hz | 2459 Hz | 3082 Hz | 2814 to 2839 Hz | S+E | ac |
| Stopband attenuation | 1.8 f-3dB to 1 MHz, below the passband gain | at least 70 dB | 77.9 dB | 76.5 dB | 79.2 dB | 77.2 to 78.9 dB | S+E | ac |
| Stopband attenuation, stretch | | at least 90 dB | 77.9 dB, not met | | | | S+E | ac |
| Deviation from the ideal ladder | passband, largest | at most 0.5 dB | 2.45 dB, out of reach | | | | S+E | ac |
| Gain | 1 kHz | -7.0 to -5.0 dB | -6.27 dB | -6.52 dB | -6.09 dB | | S+E | thd |
| THD | 1 kHz, 400 mVpp about mid-supply | at most 1 % | 0.036 % | 0.055 % | 0.021 % | 0.011 to 0.063 % | S+E | thd |
| THD, stretch | as above | at most 0.2 % | 0.036 % | | | | S+E | thd |
| Output offset, untrimmed | | reported | -0.06 mV | -0.23 mV | 1.62 mV | -357 to +354 mV (mean and 3 sigma) | S+E | thd |
| Output noise | 20 Hz to 3 kHz, .noise | at most 400 uVrms | 280 uVrms | 237 uVrms | 316 uVrms | | S+E | noise |
| Supply power | test mode off | at most 80 uW | 70.6 uW | | | | S+E | power |
| Supply current | | | 21.4 uA | 14.3 uA | 30.4 uA | | S+E | ac |
| D2 from its null | against 4 Cs^2 RF | within 10 % | +0.4 % | +1.7 % | -1.6 % | | S+E | testmode |
| D4 from its null | | within 10 % | -2.3 % | -1.9 % | -3.6 % | | S+E | testmode |
| D6 from its null | | within 10 % | -3.4 % | -3.0 % | -4.7 % | | S+E | testmode |
| D8 from its null | | within 10 % | -1.2 % | -0.7 % | -2.5 % | | S+E | testmode |
| Largest D error | four FDNRs | within 10 % | | | | 1.9 to 4.5 % | S+E | testmode |
| Output buffer phase margin | 5 pF load | at least 50 deg | 71.7 | 79.9 | 64.6 | | S | buffer |
| vmid follower phase margin | ladder load | at least 50 deg | 65.5 | 66.0 | 65.2 | | S | vmid |
| Signal on vmid | 5 kHz to 1 MHz, relative to the input | at most -80 dB | -86.5 dB | -87.6 dB | -84.0 dB | | S+E | vmid_signal |
| Output movement after a step | 20 to 25 ms | at most 1 mVpp | 0.000 | 0.000 | 0.000 | | S+E | step |
| Reference start-up | 1 us and 1 ms supply ramps | at most 1500 us | 0.89, 551 us | 0.88, 651 us | 0.82, 428 us | | S+E | startup |
| Reference current | after start-up | at least 10 nA | 95.6 nA | 65.0 nA | 133 nA | | S+E | startup |
| FDNR loop margin in the ladder | D2, D4, D6 | at least 45 deg | 40.0, 46.7, 40.9 | 43.4, 52.4, 47.1 | 36.4, 46.3, 40.0 | | S+E | loop |
| FDNR loop margin in the test connection | D2, D4, D6, D8 | at least 45 deg | 37.1, 41.5, 36.1, 57.9 | 40.6, 47.8, 42.8, 63.1 | 33.0, 40.9, 34.6, 57.5 | | S+E | loop |
| FDNR ring after a ladder step | 50 to 100 us later | at most 1 mVpp | 0.57 | 0.43 | 0.67 | | S+E | loop |
| TAA saturation margin | over the input range | at least 50 mV | 214 mV | 62.5 mV | 70.3 mV | | S | taa |
| Follower gm Rb | NMOS, PMOS | 6.72 to 7.0, 6.62 to 6.89 | 6.85, 6.75 | 6.80, 6.67 | 6.90, 6.69 | | S | bias |
| FDNRs visited in test mode | sequencer in the run | 4 | 4 | 4 | 4 | | S+E, RTL | sequence |
| Test time | start to normal operation | at most 100 ms | 82.6 ms | 82.6 ms | 82.6 ms | | S+E, RTL | sequence |
| Model f-3dB against transistors | filter of Verilog-A TAAs | within 3 % | +1.59 % | +1.40 % | +1.52 % | | model, S+E | model |

Marginal figures: the D2 and D6 loop margins in both connections and the TAA's saturation margin
at slow. The D8 loop in the ladder has no margin figure because its loop
gain, where D8 sits on the output node's termination, reaches 16 dB at most, below the 20 dB that
the margin measurement requires at its lowest frequency. Its ring is in the FDNR ring row.

The sequencer's own figures come from its RTL and the stock OpenROAD flow on sky130hd: the
self-checking testbench reports 0 failures, the reset test 0 unknown outputs, and the routed
block has 0 violations, a worst setup slack of 77.2 ns and a worst hold slack of 0.10 ns at a
100 ns clock over the slow and fast corners with a 5 % derate.

## Frequency response

![AC response at tt, slow and fast beside the ideal ladder](ac_corners.png)

![Passband in detail](passband.png)

The curves come from `make ac-plot` (the ac bench at tt, slow and fast with no mismatch, S+E) on
the circuit of this revision. The dashed curve is the ladder with ideal elements and equal
terminations, driven from the same 1 kohm source. The FDNRs' node capacitors, which hold each
FDNR loop stable, act as a flat loss of about 3 dB in the transformed ladder. The terminations
(54 pF at the input, 27 pF at the output) win it back, and RB sets the DC gain to the same level,
so the response stays within about 0.4 dB of -6.3 dB up to 2 kHz. The ripple that remains is the
FDNRs' loss at the band edge, between 2 kHz and 0.9 f-3dB. Above 50 kHz the response rises again
to about -85 dB.

## Noise and distortion

![Output noise density at tt](noise_tt.png)

![THD against input level, filter of model TAAs](thd_level.png)

The noise density is the noise bench's .noise run at tt (S+E). The THD curve is from the filter of
Verilog-A TAAs at tt, code 1 (`make model-records`): the model TAA is linear, so it shows only the
distortion of the kit's passives, the switches and the transistor buffer and vmid follower, below
0.008 % at full scale. The transistor filter reads 0.036 % at tt at full scale (thd bench).

## Frequency trim

f-3dB scales as 1/(R C), and the kit's corners move R C further than the specification's
2.3 to 3.9 kHz window allows. Every ladder resistor (RL, RF, RA and RB) is 0.88 R plus segments of
0.12 R and 0.24 R that ftrim shorts, so codes 0 to 3 scale the resistors by 0.88, 1.00, 1.12 and
1.24. Rtest and Rbleed are not trimmed.

The code is picked from the four test-mode nulls at code 1. The mean ratio of measured to nominal
f0 is the resistor scale that restores the ladder, and the code whose scale is nearest on a log
axis is chosen (tcl/trim.tcl). The nominal nulls are 1515.8, 1500.2, 1426.2 and 1664.0 Hz, the
testmode bench's figures at tt. The ac bench picks its code by the same rule in its own run, and
production does the same in prod/bin.tcl.

## Test mode

With sel0 to sel3 all low the filter is in normal operation. Asserting one select opens that
FDNR's ladder switch and connects the FDNR through Rtest to the test pin. The tester forces a sine
current at the test pin and finds the voltage null at f0, which gives
D = 1/((2 pi f0)^2 Rtest). The null falls near 1.5 kHz. At 4 Mohm the lead-lag ahead of TAA2 lifts
the measured D by about 2 %. The filter input must stay quiet during the test.

The sequencer (rtl/sequencer.sv) runs on a 1.024 kHz tick.

| Port | Direction | Function |
|---|---|---|
| tick | input | 1.024 kHz clock |
| rst_n | input | asynchronous reset, active low; sel returns to all low at once |
| start | input | starts a test; sampled through one flop, so it may be asynchronous to tick |
| sel[3:0] | output | to sel0 to sel3 |
| busy | output | high from the first select until the last select drops |

| Step | Ticks | sel |
|---|---|---|
| start seen | 1 | 0000 |
| D2 | 20 | 0001 |
| break | 1 | 0000 |
| D4 | 20 | 0010 |
| break | 1 | 0000 |
| D6 | 20 | 0100 |
| break | 1 | 0000 |
| D8 | 20 | 1000 |

The one-tick break keeps two selects from ever being high together. A whole test is 84 ticks,
82 ms. The sequence bench runs the transistor filter with the sequencer in ngspice (d_cosim) and
shows each FDNR at the test pin in order.

## Production procedure

Each part is tested at trim code 1. The sequencer selects D2 to D8 in turn, and the tester finds
each FDNR's null. prod/bin.tcl turns the four nulls into D, compares each with its nominal value,
bins the part and, for a part that passes, prints its trim code.

| Bin | Condition | ftrim |
|---|---|---|
| pass | every ratio D/D_nominal in 0.515 to 1.809, and the spread of the four within 8 % | printed |
| no_null | no null found for one or more FDNRs | none |
| window_low, window_high | a ratio outside 0.515 to 1.809 | none |
| mismatch | the spread exceeds 8 % | none |

The window is the kit's R C corners on Cs^2 RF Rtest, widened by the 10 % allowed between each D
and 4 Cs^2 RF. The spread is the largest ratio over the smallest, less one. prod/README.md gives
the record format and how the limits were set.

## Layout

FDNR D2 is drawn in Magic by layout/fdnr2.tcl from the kit's device generators. Each TAA's quad
and mirror pairs are in common centroid, the two Cs are an array with dummies, RF is a matched
serpentine, and the input followers sit in isolated wells with guard rings. The cell is DRC and
LVS clean (signoff/fdnr.toml), and the filter's benches simulate its extracted netlist in place
of the schematic D2.

![Layout of fdnr2](fdnr2_layout.png)

## Open items

These rows are not met. Each stands in signoff/pending with its best figure, and is run and
printed on every CI run.

| Row | Limit | Best figure | Cause |
|---|---|---|---|
| Passband ripple, every corner and sample | at most 1.0 dB | 1.48 dB at slow, 1.75 dB at fast, 1.48 to 1.61 dB under mismatch | the FDNRs' loss at the band edge, from 2 kHz to 0.9 f-3dB. The flat loss of the node capacitors is won back by the terminations and RB; the ladder's own elements did not move the edge (doc/failures.md). |
| Deviation from the ideal ladder | at most 0.5 dB | 2.45 dB at tt | out of reach after three recorded attempts (doc/attempts/ideal_match-1.md to -3.md). The ideal ladder has equal terminations, so the unequal ones add to the figure. |
| FDNR D2 loop margin in the ladder | at least 45 deg | 36.4 to 43.4 deg | the drawn D2's extracted capacitance. Its extraction has no well junction, so silicon is expected lower. |
| FDNR D6 loop margin in the ladder | at least 45 deg | 40.9 at tt, 40.0 at fast (47.1 at slow) | the trade of node capacitance against passband loss (doc/failures.md) |
| FDNR D8 loop margin in the ladder | at least 45 deg | no figure | its loop gain reaches 16 dB at most (near 30 kHz), below the 20 dB that the margin measurement requires at its lowest frequency. Every FDNR's ring after a step is 0.67 mVpp or less. |
| FDNR loop margins in the test connection, D2, D4, D6 | at least 45 deg | D2 33.0 to 40.6, D4 40.9 to 47.8, D6 34.6 to 42.8 deg | the same trade. These loops are closed only while a part is under test. |
| Stopband, stretch | at least 90 dB | 77.9 dB at tt | the response's rise to about -85 dB above 50 kHz |
| TAA saturation margin at two crossings | at least 50 mV (own row) | 39 mV at ss, -40 C, low passives; 48 mV at ff, 85 C, high passives | met at the locked corners (62.5 mV at slow); the crossings are run outside CI (doc/verification.md) |

Every FDNR's ring after a ladder step is below 0.7 mVpp at every corner, and the output moves by
less than 0.001 mVpp 20 ms after an input step, so no loop oscillates in the runs made. The margins are still short of the
45 degrees asked for.

Not covered: the well junctions of the drawn D2 (Magic extracts none), the resistor's temperature
coefficient, which ngspice drops, and noise in transient, since ngspice's devices are silent there.
