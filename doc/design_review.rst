Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported faults with their failing cases. The table keeps each finding,
its severity, the fix taken and the bench or run that covers it. Cases R1 to R11 came from the first
review and were fixed in the plan before any circuit was drawn. Cases S1 to S4 came from a second
reading of the plan and were checked against the first transistor netlist. Cases R12 to R20 came
from a review of the first transistor netlist, and R21 to R25 from a review of the revised FDNR
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Below 1 kHz the second TAA's output carries the full noise of about eight mirror and bias
       devices, and the 5 V NMOS flicker corner is near 2 kHz, giving 400 to 600 uVrms at out
     - blocks noise
     - Degenerated mirrors (0.3 to 0.4 V of res_xhigh_po), PMOS on the output path, C0 = 36 pF,
       0.25 pA/rtHz per FDNR node
     - noise row at every corner; the taa bench prints its output current noise at 100 Hz and 1 kHz
   * - R2
     - RA = 15 Z lifts the passband 0.40 dB, and FDNR loss from the VD node capacitance or slow
       mirror poles takes ripple past 1.0 dB
     - blocks ripple, ideal_match
     - RA = 20 Z, Cs = 24 pF, VD node under 0.1 pF with RF drawn 0.35 um wide, trim segments at the
       vrf end of RF, mirror poles above 2 MHz
     - ripple, ripple_mismatch and ideal_match rows; the fdnr bench prints Q at 3 kHz
   * - R3
     - At slow, 3.15 V, -40 C with a TAA input at 1.03 V the input follower's source sits below
       a cascode sink's compliance
     - blocks thd at slow
     - Single sinks under the input followers, simple degenerated diode inputs, cascodes on the
       output side only, input range mid-supply plus and minus 0.40 V
     - thd at slow; the taa bench prints the smallest saturation margin
   * - R4
     - A plain beta multiplier falls to 0.54 to 0.68 of its typical current at slow, -40 C, while Cs
       still carries 146 nA at the band edge
     - degrades margin
     - PTAT plus Vgs/R bias, followers at 0.22 uA or more at slow, -40 C
     - bias bench at slow; the taa bench prints the follower bias
   * - R5
     - In test mode the FDNR node's only DC path is Rtest and the tester, so a 1 nA offset moves it
       1 V with a 1 Gohm tester
     - blocks test mode
     - Rbleed = 10 Mohm from the test pin to vmid
     - testmode rows with the tester as a 1 Gohm sine current source
   * - R6
     - The level shifter's hardest case (ss, -40 C, avdd 3.6 V, vddl 1.62 V) is in no locked corner
     - degrades margin
     - Level shifter sized with margin at that crossing
     - crossing run outside CI, recorded in doc/verification.md
   * - R7
     - On-switch nfets give negative thermal noise and res_xhigh_po bodies are silent, so .noise
       reads low or NaN
     - blocks noise
     - The noise bench adds a noisy twin and a noiseless -1/R for every resistor body, replaces each
       on-switch nfet term by 4kT gds, and fails on any other negative or NaN term
     - tests/noise.test, with one resistor behind one switch at every corner
   * - R8
     - Every ladder ground is vmid, so out follows vmid in the stopband
     - blocks stopband at slow
     - 60 pF on vmid, raised to 120 pF for the vmid_quiet row, and the RF return currents moved
       to vrf (S3)
     - stopband rows, vmid_pm and vmid_quiet rows
   * - R9
     - A 32.768 kHz sequencer clock gives over 5,000 edges in the 80 ms sequence transient
     - blocks the CI time aim
     - 1.024 kHz tick with a 20-tick dwell
     - bench CPU times in doc/verification.md
   * - R10
     - The locked stability row read a bench that the plan does not have
     - blocks a locked row
     - The row is vmid_pm on vmid.pm_deg
     - signoff run reads it
   * - R11
     - A TAA sized to a failing noise budget would be drawn while its mirrors still change
     - degrades schedule
     - The first netlist shows noise, ripple and ideal_match at typical, or records its attempts
     - README results table, doc/failures.md
   * - S1
     - At 0.25 uA two plain 7 uS followers stand in series with Cs, so Ym has a pole near 23 kHz:
       130 mrad per TAA at 3 kHz and a droop of about 12 dB at the band edge
     - blocks ripple
     - Each input follower's sink copies its own side's PMOS follower current, so the two gate-source
       resistances cancel to first order (23 mrad per TAA at 3 kHz instead of 130); the copy is
       band-limited to 59 kHz because of S2
     - the taa bench prints Ym's phase at 3 kHz; the fdnr bench prints Q at 3 kHz
   * - S2
     - Each FDNR's loop closes through the ladder with a gain that rises as the square of frequency,
       so mirror poles at megahertz make it oscillate where no small-signal row looks
     - blocks every transient row
     - Partly fixed: 3 pF from each FDNR node to vmid and a 59 kHz cancellation make every loop
       stable, at a cost of most of the FDNR's Q, so ripple and ideal_match stay open
       (doc/failures.md)
     - the loop bench: rows fdnr2_pm to fdnr8_pm, their test-connection twins and fdnr_ring
   * - S3
     - RF's return currents through a 500 ohm vmid leave the stopband near 54 dB at 5.6 kHz
     - blocks stopband
     - Every RF and the second TAA's reference input return to vrf, a separate follower, so vmid
       carries no RF current; vrf's error is common-mode for the second TAA
     - stopband rows; the vmid bench prints both outputs' impedance
   * - S4
     - One drawn FDNR cell would give all four FDNRs one RF
     - blocks the extracted ladder
     - Four cells fdnr2 to fdnr8, one for each RF; only the one that is drawn takes a layout key
     - the layout key in signoff/ladder.toml, once drawn
   * - R12
     - With the FDNR node capacitors returned to vmid, vmid carries -55 dBV near 230 kHz and the stopband reads 47.9 dB at tt
     - blocks stopband
     - Node capacitors to avss; no signal current enters vmid
     - stopband rows; the vmid_signal bench prints vmid and out at 100 kHz with the ladder driven
   * - R13
     - Node capacitors and a 59 kHz cancellation leave each FDNR a Q of about 10 at 3 kHz: 3.97 dB ripple, 6.1 dB from the ideal ladder, gain -8.1 dB
     - blocks ripple, gain
     - Partly fixed by three recorded attempts (doc/failures.md): lead-lag at TAA2's input, mirror degeneration bypassed above 100 kHz, 40 kohm behind each node capacitor; ripple and gain stay pending
     - ripple, gain, stopband and loop rows at every corner; the fdnr bench prints Q and phase error at 1 and 3 kHz and the vd peak at full scale
   * - R14
     - The ideal_match row needs an FDNR phase error near 9 mrad at 3 kHz with the passives' 0.38 dB already spent
     - out of reach
     - Recorded with the three attempts of the first netlist and printed unmet with its figure
     - ideal_match row; doc/attempts/ideal_match-1.md to -3.md
   * - R15
     - A loop-gain bench read 180 degrees plus the phase at crossing with no check, so a buffer with no tail current passed at 239 degrees
     - blocks every stability row
     - measure::phase_margin requires over 20 dB at the lowest frequency and exactly one crossing, and presets no value
     - buffer_pm, vmid_pm and loop rows; the dead buffer case in tests/measure.test
   * - R16
     - The loop bench used ideal biases, an ideal vmid and vrf and 1 ohm switches
     - degrades every loop row
     - The loop bench opens each FDNR's sense pin inside the top cell, with its real bias, references and switches
     - fdnr2_pm to fdnr8_pm_test, fdnr_ring
   * - R17
     - The bias was a Vgs/R reference, not the specified beta multiplier
     - blocks a specified block
     - Beta multiplier (K = 8) in weak inversion with start-up
     - startup rows; the bias bench prints gm times Rb of a TAA's followers at every corner
   * - R18
     - 88 NMOS bodies off avss would each need an isolated p-well, with no well junction in the schematic
     - degrades layout
     - Only each TAA's input followers (and the multiplier's wide device) sit in isolated p-wells; every other NMOS body is avss. Their well junctions are in the schematic (cells/wells.spice), except in the drawn fdnr2, whose LVS admits none
     - LVS of the drawn fdnr2 (signoff/fdnr.toml)
   * - R19
     - TAA2's two output paths ran at unequal drain voltages: out 111 mV below vmid
     - degrades range
     - A cascode on the PMOS diode at the output cascode's gate, and the NMOS copy cascoded like the output sink
     - offset stretch row; power and startup stop beyond 300 mV
   * - R20
     - res_xhigh_po's voltage coefficient overflowed during some operating points, so testmode at slow and some mismatch samples gave no value
     - blocks d rows under mismatch
     - Nodesets at the known DC levels in benches/fixture.inc
     - d2 to d8, d_mismatch and thd_mismatch rows; the rf4_length fault
   * - R21
     - A lead-lag of kit resistors puts their body capacitance on vd and TAA2's input
     - blocks ripple
     - The lead-lag (2 and 8 Mohm, 20 pF) is attempt 2; the macromodel carries the resistors' capacitance
     - analysis/ladder_macro.sp (make macro); ripple row
   * - R22
     - With a lead-lag, vd swings more than TAA2's input, and a 1 kHz THD does not see it
     - blocks linearity near the band edge
     - The fdnr bench prints the vd peak of a full-scale 3 kHz drive: about 0.59 V at tt against TAA1's output range
     - fdnr bench
   * - R23
     - With a lead-lag the test-mode null reads D high by 3 to 11 % with Rtest of 1 Mohm
     - blocks d rows
     - Rtest 4 Mohm (nulls near 1.5 kHz); the expected D uses each FDNR's transresistance from its lone vd network
     - d2 to d8 and d_mismatch rows
   * - R24
     - Mirror poles at 20 MHz at a fixed current raise flicker noise about ninefold
     - blocks noise
     - The mirrors keep their 32 um2 area and 0.3 V degeneration in the audio band; a 1.5 pF bypass speeds them up only above 100 kHz
     - noise row at every corner
   * - R25
     - Followers near an inversion level of 1 make gm times Rb move by about 5 % over the corners
     - degrades ripple at the corners
     - The NMOS followers sit at an inversion coefficient near 0.03; the PMOS followers at 4/1 sit at 0.18 to 0.22, not met, because wider ones over-cancelled and made the loops oscillate; gm times Rb moves 1 % over the corners
     - bias bench
