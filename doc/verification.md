# Verification outside CI

CI runs `make test`: the unit tests of the project's measurements (tests/all.tcl), the layout of
fdnr2 (`make layout`), then `signoff run` on signoff/ladder.toml, which simulates every bench at
tt, slow and fast and the mismatch samples that the rows ask for, with fdnr2 extracted, and on
signoff/fdnr.toml, which checks the drawn fdnr2 alone. This page records what was run by hand besides, and what
was not run.

## Bench CPU time

Each figure is the wall time of one `signoff sim signoff/ladder.toml BENCH --corner tt --samples 0`
on one ngspice thread, on this revision's netlist with the drawn fdnr2, rounded; other runs shared
the 8 cores at the time, so they are upper bounds.

| Bench | Time (s) | Runs in CI |
|---|---|---|
| ac (four test-mode sweeps for the trim, then the response) | 35 | 3 corners and 10 samples |
| thd | 80 | 3 corners and 8 samples |
| noise | 60 | 3 corners |
| testmode | 40 | 3 corners and 10 samples |
| loop (seven loops opened, then a ring transient) | 150 at tt, 270 at slow | 3 corners |
| startup, 1 us and 1 ms ramps | 30 and 170 | 3 corners |
| step | 60 | 3 corners |
| power | 10 | tt |
| vmid_signal, buffer, vmid | 15 each | 3 corners |
| taa | 30 | 3 corners |
| bias | 40 | 3 corners |
| fdnr (not used by a row) | 120 | none |
| fdnr_d in signoff/fdnr.toml, extracted | 10 | 3 corners |
| model (TAA block runs, both ladders, the model filter's step) | 40 | 3 corners |
| sequence (82 ms transient with the sequencer in d_cosim) | 120 to 135 | 3 corners |
| logic (testbench and reset test in Icarus) | 2 | once |
| flow (stock flow on sky130hd, then timing at both corners) | 110 (90 wall, 2 cores) | once |

The last whole CI run (.ci/run on a clean clone of commit 7ec4a54, 8 cores, with a `make
ac-plot` run sharing them at low priority for its first minutes) took 26 min 56 s of wall time
and 152 min of CPU: the spec rows of signoff/ladder.toml took 1231 s and its five planted faults
344 s, and signoff/fdnr.toml about a minute. It ended SIGNOFF PASS for signoff/fdnr.toml and
SIGNOFF FAIL for signoff/ladder.toml, whose only failure was that the taa_cs_length fault could not
be counted while model_f3db gives no value at slow; that fault now stands in signoff/pending.
The bench times in the table above were taken on an earlier revision and were not measured again.

## FDNR macromodel study

analysis/ladder_macro.sp holds the ladder at the element values of the architecture with each FDNR
built from two TAA macromodels: the followers' 1/gm in series with Cs, the NMOS follower's
cancellation through a low-pass at fc, two parasitic poles at f_x on the output current, the node
capacitor behind Rz, vd's capacitance and the kit resistors' own capacitance (1.9e-20 F per ohm,
half at each end), and the lead-lag at TAA2's input. `make macro` runs it at f_x of 2, 5, 10 and 20
MHz, with study values in ARGS as name=value. Each run also takes a 10 mV input step and reports
whether the response diverges. These figures are from the model, not from transistors.

| Case (make macro ARGS=...) | f_x (MHz) | ripple_db | ideal_dev_db | stop_db | step |
|---|---|---|---|---|---|
| default: lead-lag, Cn 3 pF behind 40 kohm, gm 5 and 5.4 uS, fc 59 kHz | 2 | 1.55 | 1.71 | 91.2 | diverges |
| | 5 | 1.54 | 1.71 | 92.7 | settles |
| | 10 | 1.54 | 1.71 | 93.1 | settles |
| | 20 | 1.54 | 1.71 | 93.3 | settles |
| lead=0 rz=1: node capacitor alone | 2 and 5 | 3.53, 3.49 | 5.07, 4.90 | 78.5, 80.4 | diverges |
| | 10 and 20 | 3.47, 3.46 | 4.84, 4.81 | 81.0, 81.3 | settles |
| zs=2 cn=6p: impedance level halved, node capacitor doubled | 5 to 20 | 1.69 to 1.70 | 1.82 | 90.5 to 91.2 | settles |

With a perfect cancellation and no node capacitor the model diverges at every f_x, and with the
node capacitor alone it needs poles at 10 MHz or more. The lead-lag takes ripple from 3.5 to 1.5 dB,
and the resistor behind the node capacitor lets poles at 5 MHz settle. On the transistors the
taa bench reads 15 degrees of excess phase in Ym at 1 MHz and 40 to 50 degrees at 3 MHz, more
than two poles at 10 MHz give, which is why the transistor netlist needs larger node capacitors
than the model's 3 pF.

On the transistors, each compensation was first checked by a 20 nA, 2 us current kick into each
FDNR node of the whole filter, run in plain ngspice at tt (and ss, ff with nominal passives), and
the final one by the loop bench on the top cell.

## Crossings

analysis/crossings.toml holds the crossings of the specification's ranges as corners, and `make
crossings` runs each block's shortest bench at each of them on the schematic. The figures below
are from the same commands as `make crossings`, run on commit b3af7e7 for the taa, bias, buffer,
vmid and lshift benches, with the five corners side by side. Those benches simulate their block
alone, so the ladder's values do not enter them. The ac and loop benches were not run at the
crossings on this revision: the ladder changed three times while the circuit was closed, and the
time went to the locked corners. Their figures from the previous revision (terminations of 54
and 27 pF, node capacitors of 4.0 to 6.1 pF) no longer describe the circuit and are dropped.

| Bench, figure | slow, -40 C, low passives | fast, 85 C, high passives | fast, 85 C, 3.15 V | sf, tt passives | fs, tt passives |
|---|---|---|---|---|---|
| taa, smallest saturation margin over mid-supply plus and minus 0.45 V (mV) | 54.6 | 196.4 | 16.9, below 50 | 33.7, below 50 | 75.4 |
| taa, device at that margin | | | xpc1 | xpc1 | |
| taa, Ym phase at 3 kHz (mrad) | -45 | -69 | -56 | -56 | -55 |
| bias, output current (nA) | 90.2 | 104.5 | 117.1 | 99.4 | 99.8 |
| bias, gm Rb NMOS / PMOS follower | 6.71 / 6.35 | 7.00 / 7.01 | 6.83 / 6.75 | 6.94 / 6.72 | 6.81 / 6.78 |
| buffer, phase margin (deg) | 69.0 | 74.8 | 69.7 | 71.1 | 72.2 |
| vmid, output impedance at 5 kHz (kohm) | 8.9 | 20.5 | 18.5 | 14.8 | 13.7 |
| lshift, rise and fall delay (ns) | 1.71, 4.88 | 0.76, 3.45 | 1.29, 4.45 | 0.88, 4.20 | 1.56, 4.26 |

The TAA's headroom change (the PMOS cascode bias from a copy of ib, the sinks at 0.9 of their
degeneration) took the margin at slow and cold with low passives from 39 to 54.6 mV and kept
fast and hot with high passives at 196 mV, but at ff, 85 C, 3.15 V and at sf the PMOS follower
source's cascode xpc1 is the limit at the top of the range, 16.9 and 33.7 mV, where the earlier
bias read 64 and 129 mV over the narrower plus and minus 0.40 V. That case stands in
signoff/pending. The vmid and vrf followers' phase margins are not printed by the vmid bench at
the crossings.

The level shifter was also run at ss, -40 C, avdd 3.6 V, vddl 1.62 V (delays 1.93 and 4.44 ns) on
the first netlist and still switched at vddl 1.10 V there, and at fs down to about 1.13 V. Those
runs used scratch copies of benches/lshift.sp.

## Not run

- Mismatch outside what the locked rows ask for, except the taa bench's own eight samples at tt
  (output offset 3.0 nA sigma) and eight ac samples at tt on the schematic.
- The bias core's own loop stability in AC (only its start-up transients at three corners).
- Known-answer tests for the block benches' own arithmetic (benches/taa.sp, fdnr.sp, bias.sp,
  vmid_signal.sp, lshift.sp). The loop-gain benches (buffer, vmid, loop) measure their margins with
  measure::phase_margin, which has its own tests in tests/measure.test.
- The TAA with PMOS loads (the quad flipped), one of the candidates for the FDNR passband.
- The loop bench at trim codes 0 and 3 at tt, and the ac, thd, noise, loop and step benches at
  slow and fast with the resistors' temperature coefficient (R26, planned with the four-bit
  trim). The slow corner's f-3dB with it, about 2.28 kHz, is arithmetic on the ac bench's
  2555 Hz, not a run (doc/datasheet.md, Open items).
- The testmode bench with any load on the test pin but its 10 pF beside the tester's current
  source; the D figures and the production bins are stated for that load.
- The ac and loop benches at the crossings on this revision (see Crossings).
- An extraction of the follower wells' junctions: Magic extracts none, so they are simulated
  from cells/wells.spice, which the top cell places beside every FDNR instance, drawn D2
  included (R27), at the typical bias's junction capacitance.

## Numerical failures in the kit's resistor model

Some mismatch samples and the test-mode bench at slow used to stop with ngspice errors of the form
"1.6e239, 2 out of range for ^": the operating point drove a res_xhigh_po body through its
voltage-coefficient expression into overflow before it converged. benches/fixture.inc now sets
nodesets at the known DC levels (the top-level nets, each FDNR's node and vd, and the Rbleed
chain). With them three testmode samples at tt that had overflowed ran to the end; the circuit is
unchanged.

Two more spurious solutions of the same model showed up later, each a unit driven far beyond the
supply until its voltage coefficient turns it into a negative resistance or a current source.
At one tt mismatch sample the extracted fdnr2's rf serpentine carried up to 190 V in the ac
bench's D8 test state, which then showed no null. At the sf crossing the output buffer's Miller
zero resistor, whose far end only capacitors hold at DC, sat at -9e14 V with out at avss and
1.1 mA flowing into avdd. The fixture now also sets nodesets on each FDNR's rf taps, vi and nz,
which clears the first. Nodesets on the Miller nodes did not clear the second, and source
stepping does, while source stepping fails on the first. The ac and loop benches therefore check
the operating point of every state (after each reset) and, where gmin stepping landed off
mid-supply or outside the supply current's range, solve it once more by source stepping before
the check that stops the run. A later tt sample reached the first state again with the nodesets
in place, and source stepping failed on it; a third try, gmin stepping that stops at 1e-11 S
instead of 1e-12 S, reaches its normal point, and that sample's figures carry the larger gmin.

## Records of the filter of model TAAs

`make model-records` runs the model bench at tt, slow and fast and then the filter of model TAAs
at each corner, and writes build/model_records/summary.md. Every figure here comes from the model,
in one run of analysis/model_records.tcl on this revision's netlist (terminations of 54 and
27 pF), which took about 22 minutes of wall time on one thread while the crossings shared the
cores; the earlier run on the previous netlist took 16 min 45 s of CPU. Both are over the
15 minutes aimed at. The model TAA is linear, so the model filter's distortion comes only from
the kit's resistors and capacitors, the switches, and the transistor buffer and vmid follower that
the model netlist keeps.

va/taa.va once took a negative omega_c as the specification's zero in the right half-plane. That
zero lets Ym keep rising above 1/tau, and the filter of model TAAs was not stable in transient:
with no signal at tt, out left vmid by 1.79 V within 5 us. A second pole at -omega_c in place of
the zero oscillated too (out 1.47 V from vmid within 100 us of a 10 mV input step). va/taa.va now
folds a negative omega_c into the lag (tau less 1/omega_c, no zero), and the model bench runs a
10 mV step for 30 us on the filter of model TAAs and requires out to stay within 50 mV of vmid
(0.35 mV at tt, 0.76 mV at fast in `signoff sim`). In the records run the fitted card moved out
by 0.35 mV at most within 5 us with no signal. The records still fold the card themselves for
their transient runs, which gives the same card.

| Corner | Trim code | f-3dB (Hz) | Ripple (dB) | Gain at 1 kHz (dB) |
|---|---|---|---|---|
| tt | 0 | 3198 | 1.44 | -6.11 |
| tt | 1 | 2877 | 1.49 | -6.27 |
| tt | 2 | 2613 | 1.56 | -6.45 |
| tt | 3 | 2395 | 1.65 | -6.59 |
| slow | 0 | 2505 | 1.51 | -6.39 |
| slow | 1 | 2253 | 1.55 | -6.55 |
| slow | 2 | 2041 | 1.61 | -6.64 |
| slow | 3 | 1865 | 1.67 | -6.63 |
| fast | 0 | 4152 | 1.56 | -6.00 |
| fast | 1 | 3732 | 1.58 | -6.04 |
| fast | 2 | 3387 | 1.64 | -6.15 |
| fast | 3 | 3106 | 1.71 | -6.25 |

Each corner's trim code from the transistor ac bench (1 at tt, 0 at slow, 3 at fast) puts f-3dB
inside 2.3 to 3.9 kHz. The wrong code does not everywhere (slow at codes 1 to 3, fast at code 0).
These operating points are taken by source stepping: at slow, code 3, gmin stepping reached a
spurious solution of the kit's res_xhigh_po model in an earlier run, with one Rbleed segment at
about 8 kV.

| Corner | Input (mVpp) | THD (%) | Gain at 1 kHz (dB) |
|---|---|---|---|
| tt | 50 | 0.0010 | -6.27 |
| tt | 100 | 0.0019 | -6.27 |
| tt | 200 | 0.0038 | -6.27 |
| tt | 300 | 0.0057 | -6.27 |
| tt | 400 | 0.0076 | -6.27 |
| slow | 400 | 0.0200 | -6.56 |
| fast | 400 | 0.0036 | -6.04 |

THD is taken at code 1 over the last four periods of a 1 kHz sine (12 ms at tt and fast, 30 ms at
slow), and each figure lies above the residual of its settling tail (0.0003 % at most).
doc/thd_level.png plots the tt rows. At full scale the model reads 0.0076 % at tt, against
0.036 % for the transistor thd bench, so most of the transistor filter's distortion comes from
its TAAs.

| 200 samples, tt, code 1 | Mean | Sigma | Min | Max |
|---|---|---|---|---|
| f-3dB (Hz) | 2877.0 | 4.4 | 2864.1 | 2891.4 |
| Ripple (dB) | 1.486 | 0.015 | 1.444 | 1.525 |

The spread uses the kit's mismatch (seeds 1 to 200) on the resistors, MIM capacitors and the
transistors that stay in the model netlist, with the fitted TAA card from the tt model run. The
TAAs' own mismatch, and so their offset, is not in it. Three samples (142, 186 and 192) reached
their operating point only by source stepping.
