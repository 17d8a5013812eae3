# Verification outside CI

CI runs `make test`: the unit tests of the project's measurements (tests/all.tcl), then
`signoff run signoff/ladder.toml`, which simulates every bench at tt, slow and fast and the
mismatch samples that the rows ask for. This page records what was run by hand besides, and what
was not run.

## Bench CPU time

Each figure is the wall time of one `signoff sim signoff/ladder.toml BENCH --corner tt --samples 0`
on one ngspice thread, on the netlist named.

| Bench | Time (s) | Netlist |
|---|---|---|
| ac | 10 | first stable netlist (59 kHz cancellation, 2 pF) |
| thd | 89 | first stable netlist |
| noise | 31 | netlist with 8/4 NMOS mirrors |
| power | 7 | first stable netlist |
| step | 66 | first stable netlist |
| startup (both ramps) | 20 | netlist with the keep-alive sinks |
| testmode | 15 | first stable netlist |
| loop | 214 | netlist with 8/4 NMOS mirrors and 3 pF |
| taa, fdnr, vmid, buffer, lshift | 2 to 4 each | final block netlists |
| bias | 19 | final |

The last whole CI run (.ci/run on a clean clone, 8 cores) took 8 min 25 s and ended SIGNOFF OPEN.

The whole CI run's time is printed by .ci/run.

## FDNR stability study

Before the transistor search, the ladder was solved with ideal-element FDNR macromodels in numpy
(not part of the project): Ym = 2 s Cs / (1 + s Cs Rs) with one or two more mirror poles per TAA,
0.1 pF at vd and 0.3 pF at each FDNR node, and the closed-loop poles taken as the eigenvalues of
the whole network. With no extra pole the ladder is stable. With one mirror pole per TAA at 5, 10
or 20 MHz it has right-half-plane poles at 10 to 60 MHz for every Rs from 5 to 80 kohm, and the
plain 7 uS follower version with two 2 MHz mirror poles oscillates near 1.3 MHz. Only about 20 pF
at each node made that version stable, with over 10 dB of ripple. The same study gives the
passband cost of FDNR loss at 3 kHz: 5 mrad gives 0.65 dB of ripple and 0.25 dB from the ideal
ladder, 10 mrad 0.88 and 0.50 dB, 20 mrad 1.28 and 1.0 dB.

On the transistors, one FDNR in the test connection was kicked by a 20 nA pulse and its movement
read 20 to 40 us later, for each compensation tried (doc/failures.md). The ladder connection is the
loop bench.

## Crossings

The level shifter was run at ss, -40 C, avdd 3.6 V, vddl 1.62 V (delays 1.93 and 4.44 ns) and
still switched at vddl 1.10 V there, and at fs down to about 1.13 V. These runs used scratch copies
of benches/lshift.sp. The other crossings of the specification (slow and cold with low passives,
fast and hot at 3.15 V, passives against transistors) have not been run yet and are listed in
signoff/pending.

## Not run

- Mismatch outside what the locked rows ask for, and any mismatch of the block benches.
- The bias core's own loop stability in AC (only its start-up transients at three corners).
- Known-answer tests for the block benches' own arithmetic (benches/taa.sp, fdnr.sp, loop.sp,
  bias.sp, buffer.sp, vmid.sp, lshift.sp). The loop bench checks its margin measurement on a known
  loop inside the deck (51.8 degrees at 786 kHz), and stops if that is off.

## Numerical failures in the kit's resistor model

Some mismatch samples (and the test-mode bench at slow) stop with ngspice errors of the form
"1.6e239, 2 out of range for ^". The operating point drives a res_xhigh_po body through its
voltage-coefficient expression into overflow before it converges. These runs give no value and
their rows stay in signoff/pending; no run was repeated with other seeds or options to hide them.
