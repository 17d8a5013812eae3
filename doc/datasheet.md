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
      └──── 362 pF ────┘       │       │       │       ├────── 36 pF ───── vmid
                              RL2     RL4     RL6      │
                             [sw2]   [sw4]   [sw6]   [sw8]──► buffer ──► out (5 pF)
                              D2      D4      D6      D8
 test ──┬── Rtest ── test side of the selected swN
        └── Rbleed ── vmid

 FDNR:  node ─► TAA1 ─► vd ── RF ── vrf
        vd ─► lead-lag ─► TAA2 ─► node,  node ── Rz ── Cn ── avss
```

| Block | Function |
|---|---|
| ladder | RL1 to RL7, RA, RB and the terminating capacitors (362 pF at the input, 36 pF at the output), each resistor trimmed by ftrim; values from the predistortion fit (analysis/predistort_values.txt) |
| FDNR D2 to D8 | TAA1 into RF, a lead-lag (3 Mohm, 20 pF, 7 Mohm) into TAA2, TAA2 back to the node, and a node capacitor behind a series resistor for loop margin (20 pF and 90 kohm at D2, 7.4, 9.1 and 16 pF behind 20, 20 and 25 kohm at D4, D6 and D8). Each TAA draws 2.1 uA at tt. |
| bias | self-biased beta multiplier (K = 8) in weak inversion with start-up, eleven cascoded 100 nA sinks |
| buffer | two-stage Miller amplifier in unity gain |
| vmid | divider and two followers: vmid (the ladder's ground, 120 pF) and vrf (RF returns, 60 pF) |
| test multiplexer | four switch pairs with level shifters, Rtest (4 Mohm) and Rbleed (10 Mohm) |
| sequencer | steps sel through D2, D4, D6 and D8, synthesised on sky130_fd_sc_hd |

The whole filter draws 21.4 uA at tt, 3.3 V (ac bench, CI run of commit 7ec4a54).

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
| Load on test, test mode, beside the tester's current source | | 10 | | pF |
| Sequencer tick | | 1.024 | | kHz |

The input must be biased at vmid. The test bench drives it from a source whose DC level follows
vmid and whose signal current returns to avss.

## Characteristics

The figures below come from the CI run of commit 7ec4a54 (`.ci/run` on a clean clone; the
circuit is unchanged since). Transistor figures are from the schematic. Runs of the whole filter
simulate FDNR D2 from its extracted layout (marked S+E), and block benches run their block alone
(marked S). Schematics carry estimated wire loads. tt is 3.3 V and 27 C. slow is ss, 3.15 V,
-40 C with high passives, and fast is ff, 3.6 V, 85 C with low passives. Each filter bench picks
its trim code from lone devices or its own test-mode nulls (code 1 at tt, 0 at slow, 3 at fast).
The mismatch column gives the range over the fixed-seed samples at tt (ten, or eight for THD and
the offset). Rows marked "not met" are open and are listed under Open items.

| Parameter | Condition | Limit | tt | slow | fast | Mismatch | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Passband ripple | 20 Hz to 0.9 f-3dB, peak to valley | at most 1.0 dB | 0.49 dB | 0.76 dB | 0.78 dB | 0.46 to 0.52 dB | S+E | ac |
| f-3dB | at the trim code | 2.3 to 3.9 kHz | 2951 Hz | 2555 Hz without the resistors' temperature coefficient; with it about 2.28 kHz, not met | 3235 Hz | 2946 to 2955 Hz | S+E | ac |
| Stopband attenuation | 1.8 f-3dB to 1 MHz, below the passband gain | at least 70 dB | 73.6 dB | 72.5 dB | 74.1 dB | 73.2 to 73.6 dB | S+E | ac |
| Stopband attenuation, stretch | | at least 90 dB | 73.6 dB, not met | | | | S+E | ac |
| Deviation from the ideal ladder | passband, largest | at most 0.5 dB | 1.05 dB, out of reach | | | | S+E | ac |
| Gain | 1 kHz | -7.0 to -5.0 dB | -5.28 dB | -5.46 dB | -5.21 dB | | S+E | thd |
| THD | 1 kHz, 400 mVpp about mid-supply | at most 1 % | 0.047 % | 0.057 % | 0.039 % | 0.041 to 0.049 % | S+E | thd |
| THD, stretch | as above | at most 0.2 % | 0.047 % | | | | S+E | thd |
| Output offset, untrimmed | | reported | -0.29 mV | -0.26 mV | -0.27 mV | -61 to +64 mV (mean and 3 sigma) | S+E | thd |
| Output noise | 20 Hz to 3 kHz, .noise | at most 400 uVrms | 133 uVrms | 107 uVrms | 170 uVrms | | S+E | noise |
| Supply power | test mode off | at most 80 uW | 70.6 uW | | | | S+E | power |
| D2 from its null | against 4 Cs^2 RF, 10 pF on the test pin beside the tester's current source | within 10 % | -3.4 % | -2.3 % | -4.9 % | | S+E | testmode |
| D4 from its null | as D2, 10 pF on the test pin | within 10 % | -0.9 % | -0.6 % | -1.9 % | | S+E | testmode |
| D6 from its null | as D2, 10 pF on the test pin | within 10 % | -3.0 % | -2.7 % | -3.9 % | | S+E | testmode |
| D8 from its null | as D2, 10 pF on the test pin | within 10 % | -6.5 % | -6.3 % | -7.3 % | | S+E | testmode |
| Largest D error | four FDNRs, 10 pF on the test pin | within 10 % | | | | 5.4 to 7.4 % | S+E | testmode |
| Output buffer phase margin | 5 pF load | at least 50 deg | 71.7 | 79.9 | 64.6 | | S | buffer |
| vmid follower phase margin | ladder load | at least 50 deg | 65.5 | 66.0 | 65.2 | | S | vmid |
| Signal on vmid | 5 kHz to 1 MHz, relative to the input | at most -80 dB | -83.6 dB | -81.0 dB | -82.5 dB | | S+E | vmid_signal |
| Output movement after a step | 20 to 25 ms | at most 1 mVpp | 0.000 | 0.000 | 0.000 | | S+E | step |
| Settled step gain | 100 mV step | -7 to -5 dB | -5.50 dB | -5.50 dB | -5.50 dB | | S+E | step |
| Reference start-up | 1 us and 1 ms supply ramps | at most 1500 us | 0.87, 551 us | 0.88, 656 us | 0.81, 428 us | | S+E | startup |
| Reference current | after start-up | at least 10 nA | 95.6 nA | 65.0 nA | 133 nA | | S+E | startup |
| FDNR loop phase margin in the ladder | D2, D4, D6, D8, from 20 kHz up | at least 45 deg | 44.5 (not met), 53.9, 57.5, 51.8 | 52.3, 59.7, 62.9, 53.0 | 34.7 (not met), 47.6, 51.4, 50.0 | | S+E | loop |
| FDNR loop phase margin in the test connection | D2, D4, D6, D8 | at least 45 deg | 42.6 (not met), 53.6, 56.9, 86.3 | 50.0, 59.2, 62.3, 90.0 | 33.1 (not met), 47.2, 50.9, 79.6 | | S+E | loop |
| FDNR loop gain margin in the ladder | D2, D4, D6, D8 | at least 10 dB | 11.8, 13.5, 14.0, 17.5 | 12.1, 15.1, 15.6, 18.1 | 11.9, 12.2, 12.7, 16.7 | | S+E | loop |
| FDNR loop gain margin in the test connection | D2, D4, D6, D8 | at least 10 dB | 11.4, 13.6, 14.0, 12.6 | 11.6, 15.3, 15.7, 14.0 | 11.5, 12.1, 12.6, 11.3 | | S+E | loop |
| FDNR ring after a ladder step | 50 to 100 us later | at most 1 mVpp | 0.999 | 0.86 | 1.088, not met | | S+E | loop |
| TAA saturation margin | mid-supply plus and minus 0.45 V | at least 50 mV | 191 mV | 67.1 mV | 213 mV | | S | taa |
| TAA transadmittance peak | over 2 s Cs, 1 kHz to 3 MHz | at most 1.1 | 1.057 | 1.060 | 1.047 | | S | taa |
| Follower gm Rb | NMOS, PMOS | 6.72 to 7.0, 6.62 to 6.89 | 6.85, 6.75 | 6.79, 6.66 | 6.92, 6.71 | | S | bias |
| FDNRs visited in test mode | sequencer in the run | 4 | 4 | 4 | 4 | | S+E, RTL | sequence |
| Test time | start to normal operation | at most 100 ms | 82.6 ms | 82.6 ms | 82.6 ms | | S+E, RTL | sequence |
| Model f-3dB against transistors | filter of Verilog-A TAAs | within 3 % | +0.95 % | not measured | +1.03 % | | model, S+E | model |

The sequencer's own figures come from its RTL and the stock OpenROAD flow on sky130hd: the
self-checking testbench reports 0 failures, the reset test 0 unknown outputs, and the routed
block has 0 violations, a worst setup slack of 77.2 ns and a worst hold slack of 0.10 ns at a
100 ns clock over the slow and fast corners with a 5 % derate.

## Frequency response

![AC response at tt, slow and fast beside the ideal ladder](ac_corners.png)

![Passband in detail](passband.png)

The curves come from `make ac-plot` (the ac bench at tt, slow and fast with no mismatch, S+E) on
the circuit of this revision. The dashed curve is the ladder with ideal elements and equal
terminations, driven from the same 1 kohm source. The FDNRs are not ideal: the node capacitors,
Rz and lead-lags that hold their loops make each shunt arm a capacitor below about 1 kHz and add
loss at the band edge. The passive ladder (RA, RL1 to RL7, RB and the two terminations) is
therefore fitted to the arms as the transistors make them, measured in place at tt, slow and fast
(`make predistort`, analysis/predistort_values.txt), so the filter meets its ripple row without
matching the ideal ladder element by element. RB sets the DC gain to the passband's level.

## Noise and distortion

![Output noise density at tt](noise_tt.png)

![THD against input level, filter of model TAAs](thd_level.png)

The noise density is the noise bench's .noise run at tt (S+E). The THD curve is from the filter of
Verilog-A TAAs at tt, code 1 (`make model-records`): the model TAA is linear, so it shows only the
distortion of the kit's passives, the switches and the transistor buffer and vmid follower, below
0.008 % at full scale. The transistor filter reads 0.047 % at tt at full scale (thd bench, CI run
of commit 7ec4a54).

## Frequency trim

f-3dB scales as 1/(R C), and the kit's corners move R C further than the specification's
2.3 to 3.9 kHz window allows. Every ladder resistor (RL, RF, RA and RB) is 0.88 R plus segments of
0.12 R and 0.24 R that ftrim shorts, so codes 0 to 3 scale the resistors by 0.88, 1.00, 1.12 and
1.24. Rtest and Rbleed are not trimmed.

The code is picked from the four test-mode nulls at code 1. The mean ratio of measured to nominal
f0 is the resistor scale that restores the ladder, and the code whose scale is nearest on a log
axis is chosen (tcl/trim.tcl). Each nominal null follows from the FDNR's nominal D and the
4 Mohm Rtest (trim::nominal_d and trim::nominal_f0 in tcl/trim.tcl): 1521.6, 1485.2, 1404.1 and
1656.8 Hz for D2, D4, D6 and D8. The ac bench picks its code by the same rule in its own run, and
production does the same in prod/bin.tcl.

## Test mode

With sel0 to sel3 all low the filter is in normal operation. Asserting one select opens that
FDNR's ladder switch and connects the FDNR through Rtest to the test pin. The tester forces a sine
current at the test pin and finds the voltage null at f0, which gives
D = 1/((2 pi f0)^2 Rtest). The null falls near 1.5 kHz. At 4 Mohm the FDNR's node capacitor, which
sits beside it at the null, and the lead-lag ahead of TAA2 move the measured D by -0.6 to -7.3 %
at the three corners; 12 pF is the most node capacitance that keeps D inside 10 %. The filter input must stay quiet during the test.

The D figures under Characteristics and the production bins hold with 10 pF on the test pin
beside the tester's high-impedance current source, the load that the testmode bench puts there.
The null moves with the load on the pin, so the tester is to present 10 pF. No other load was
run.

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
each FDNR's null with 10 pF on the test pin (Test mode). prod/bin.tcl turns the four nulls into
D, compares each with its nominal value, bins the part and, for a part that passes, prints its
trim code.

| Bin | Condition | ftrim |
|---|---|---|
| pass | every ratio D/D_nominal in 0.515 to 1.809, and the spread of the four within 8 % | printed |
| no_null | no null found for one or more FDNRs | none |
| window_low, window_high | a ratio outside 0.515 to 1.809 | none |
| mismatch | the spread exceeds 8 % | none |

The window is the kit's R C corners on Cs^2 RF Rtest, widened by the 10 % allowed between each D
and 4 Cs^2 RF. The spread is the largest ratio over the smallest, less one. The FDNRs' own null
errors spread the four ratios 5.9 to 6.2 % at the three corners with no mismatch, so the 8 % limit
leaves less than the 3.1 % that mismatch needs and some good parts bin mismatch. prod/README.md
gives the record format, the ratios and how the limits were set.

## Layout

FDNR D2 is drawn in Magic by layout/fdnr2.tcl from the kit's device generators. Each TAA's quad
and mirror pairs are in common centroid, the two Cs are an array with dummies, RF is a matched
serpentine, and the input followers sit in isolated wells with guard rings. The cell is DRC and
LVS clean (signoff/fdnr.toml), and the filter's benches simulate its extracted netlist in place
of the schematic D2. It measures 265,660 um2 (CI run of commit 7ec4a54), of which the 12 pF node capacitor takes about
6,000 um2. D4, D6 and D8 and the rest of the filter are not drawn yet.

![Layout of fdnr2](fdnr2_layout.png)

## Open items

These rows are not met. Each stands in signoff/pending with its best figure, which every CI run
prints. CI runs the benches behind each row but two: f-3dB at slow in silicon, which the benches
cannot show because ngspice drops the resistors' temperature coefficient, and the TAA margin at
the crossings (make crossings).

| Row | Limit | Best figure | Cause |
|---|---|---|---|
| FDNR D2 loop margin, ladder and test connection | at least 45 deg | 44.5 and 42.6 deg at tt, 34.7 and 33.1 at fast, 52.3 and 50.0 at slow | the drawn D2's wiring puts a pole near 200 kHz in its loop. 20 pF at its node held 47.5 deg at fast but pulled the test-mode null 14 to 16 %, so D2 keeps 12 pF until the redrawn cell (doc/failures.md) |
| FDNR ring after a ladder step | at most 1 mVpp | 0.999 at tt, 1.088 at fast | a drift of the filter's own step response at D2's node through the predistorted ladder's bleed path (about 0.3 ms), not a loop's ring (doc/failures.md) |
| f-3dB at slow in silicon | 2.3 to 3.9 kHz | about 2.28 kHz: 2555 Hz (ac bench, CI run of commit 7ec4a54) over 1.120 | ngspice drops the temperature coefficient of res_xhigh_po's body, so every bench runs the poly resistors at their model value. The kit's model card at the high-resistance corner (tc1 -1.62e-3/K, tc2 2.7e-6/K^2) puts them 1.120 times their 27 C value at -40 C, and f-3dB scales as 1/(R C). Code 0 is already the lowest code, so no code brings it back. Fix planned: a four-bit trim (R26) |
| Model f-3dB against transistors at slow | within 3 % | not measured at slow; +0.95 % at tt, +1.03 % at fast | the model bench's own check on ym's fitted phase at 2 kHz stops at -3.02 mrad against 3 |
| Deviation from the ideal ladder | at most 0.5 dB | 1.05 dB at tt | out of reach after three recorded attempts (doc/attempts/ideal_match-1.md to -3.md); the ladder is fitted to the real FDNRs, with unequal terminations |
| TAA saturation margin at two crossings | at least 50 mV (own row) | 16.9 mV at ff, 85 C, 3.15 V; 33.7 mV at sf | xpc1 at the top of the plus and minus 0.45 V range; met at the locked corners (doc/verification.md) |
| Stopband, stretch | at least 90 dB | about 73 dB | printed, gates nothing; the first lobe above the band edge and a rise to about -80 dB near 150 kHz |

f-3dB is not met at slow in silicon (row above); its fix is the planned four-bit trim (R26).
Not covered: D4, D6 and D8 as drawn cells, and noise in transient, since ngspice's devices are
silent there.
