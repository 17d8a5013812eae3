Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported faults with their failing cases. The table keeps each finding,
its severity, the fix taken and the bench or run that covers it. Cases R1 to R11 came from the first
review and were fixed in the plan before any circuit was drawn. Cases S1 to S4 came from a second
reading of the plan and were checked against the first transistor netlist. Cases R12 to R20 came
from a review of the first transistor netlist, and R21 to R25 from a review of the revised FDNR
plan. R26 to R33 came from a review of the netlist with the drawn D2, and R34 to R38 from a review
of the plan that answered them, by reading and arithmetic. R26, R32, R36 and R37 are open: their
fix is planned and not yet built, and the rows that they touch are judged without it.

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
   * - R26
     - The corners simulate res_xhigh_po without its body coefficient: a lone resistor reads the res corners alone, where the kit's model card gives 1.110 and 0.924 of the 27 C value at -40 and 85 C. A slow part near 2.2 kHz in silicon would sit below 2.3 kHz, and a part trimmed at 27 C moves about 11 % down cold and 9 % up hot
     - blocks f3db at slow in silicon
     - Open. Planned: a trim of a fixed 0.72 R and four binary segments; the ac bench picks the code at 27 C and runs at the corner's temperature with every res_xhigh_po body lengthened by the coefficient; trim target 3.0 kHz at 27 C, window 2.58 to 3.57 kHz. Today the predistortion centres f-3dB at tt on 2.9 to 3.1 kHz
     - not yet covered; the f3db row is judged without the coefficient
   * - R27
     - The drawn D2 carried no follower well junctions, so its margins were optimistic
     - blocks fdnr2_pm in silicon
     - The follower wells are pins of every FDNR cell, labelled as ports in layout/fdnr2.tcl, and the top cell places cells/wells.spice beside each FDNR instance, schematic and extraction alike
     - signoff/fdnr.toml (DRC and LVS of fdnr2 with its well ports); fdnr2_pm and fdnr2_pm_test on the extraction
   * - R28
     - The -180 degree point of D4 and D6 was 1.5 times their crossover, 3.2 to 4.6 dB of gain margin, D8's phase passed -180 degrees at 38 kHz with gain above unity, and no gain margin was printed
     - blocks stability rows
     - The loop bench prints every unity crossing's phase margin and every -180 degree point's gain margin from 20 kHz up, in both connections, with the excess above unity as the margin of a conditionally stable loop; fdnrN_gm and fdnrN_gm_test rows at 10 dB. Three recorded attempts at the compensation (doc/failures.md); the third, lead-lag 3 and 7 Mohm and larger node capacitors behind Rz, is the design. Every loop but D2's meets both rows at every corner; D2 waits for its redrawn cell (R32)
     - loop rows at every corner; tests/measure.test (loops-* cases: the ideal ladder's loop, a two-pole loop, conditionally stable loops above and below unity, two crossings in both orders, missing and garbled files)
   * - R29
     - The TAA's transadmittance peaked at 1.56 times 2 s Cs near 20 kHz from the 59 kHz cancellation loop, and its input capacitance dipped to -26 fF, with no row reading either
     - degrades stopband and loop margin
     - The sink gates are driven through a lag network instead of a 59 kHz low-pass: the peak is 1.06. cin_min_ff stays printed
     - taa_ym_peak row (1.1 at most) at every corner; taa bench
   * - R30
     - Untrimmed offset was plus or minus 357 mV at 3 sigma: each TAA2's side-current mismatch into RA and RB in parallel, which the FDNR nodes carry too
     - degrades range and offset
     - RA and RB set by the DC gain with RA Cin = RB Cout in the predistortion fit (R38). TAA2's side-current matching was not improved: mirrors of 1.5 times the area cost D4 8.7 dB of gain margin at fast (doc/failures.md, TAA headroom). The TAA bench's range is mid-supply plus and minus 0.45 V
     - offset_mismatch printed under mismatch; taa_headroom
   * - R31
     - The step bench's ring row passed a dead or railed output, and a 5 us step could not excite MHz loops
     - blocks the ring row
     - The step bench prints its settled gain, held by step_gain inside -7 to -5 dB; the loop bench's ring is taken on the FDNR nodes and vd after a 20 ns edge
     - step_gain and fdnr_ring rows; the buffer_tail_gate fault must fail step_gain
   * - R32
     - layout/fdnr2.tcl interleaves the two TAAs' Cs in one array (a b b a a b b a): 44 fF between the TAAs' degeneration nodes, 35 fF from drive to vi, and TAA2's bottom plate on x2, which follows vi
     - degrades fdnr2_pm
     - Open. Planned: blocks a a, b b b b, a a with grounded dummies and an avss shield at each boundary, each bottom plate on its quieter node, the coupling printed. Today D2's node capacitor is 12 pF behind 80 kohm, the most that the test-mode null allows, and fdnr2_pm stands in signoff/pending (44.5 degrees at tt, 34.7 at fast)
     - not yet covered; fdnr2_pm on today's extraction
   * - R33
     - The TAA's headroom at the crossings was spent on the follower sinks' degeneration, and their cascodes were not in the margin list
     - degrades margin at a crossing
     - The pmos cascode bias from a cascoded copy of ib, the nmos mirrors at 0.9 of their degeneration (halving it cost 163 uVrms of noise), the sinks' cascodes and xkn in the margin list
     - taa_headroom at every corner; make crossings (doc/verification.md)
   * - R34
     - With ideal FDNRs the loop gain crosses unity near the band edge and the test null with 23 to 45 degrees: the filter's own poles
     - blocks the loop rows
     - Margins from 20 kHz up; every crossing and -180 degree point above it counted; the poles below are judged by the ripple and ring rows
     - tests/measure.test (loops-ideal-ladder passes, loops-passband-pole shows the pole from 1 kHz); loop rows
   * - R35
     - Only the ac bench ran at the production code, and the lead-lag resistors carried no trim
     - blocks noise at fast
     - ac, thd, noise, loop and step find the corner's production code in their own run (benches/trim_code.tcl, from lone devices and tcl/trim.tcl); the lead-lag resistors carry the trim segments
     - noise, loop, thd and step rows at every corner, each bench printing trim_code
   * - R36
     - The plan read the kit's tc1 term as 5e-7 rs instead of 5e-7 var_mult rsheet, so its 27 C window was about 6 % too narrow at each end
     - degrades f3db margin and the datasheet
     - Open. Planned: the coefficient read from the kit's model card at the corner's var_mult, window 2.58 to 3.57 kHz at 27 C
     - not yet covered; planned: a scaling test against 1.110 at -40 C and an f3db_27c row
   * - R37
     - $SIGNOFF_NETLIST carries res_xhigh_po lengths in three forms, so a text scaler written for one form silently skips the others
     - degrades the temperature figures silently
     - Open. Planned: each res_xhigh_po in the copy swapped for a wrapper that scales its body length, and a count of the swaps against the devices
     - not yet covered; planned: a scaling test with plain, expression and extracted lengths
   * - R38
     - With the DC gain equal to the passband gain and RA Cin = RB Cout, RA is fixed by the gain and the terminations, and the FDNR node's offset plus its band-edge swing spanned more than the 0.4 V over which headroom was shown
     - degrades headroom at the crossings
     - RA and RB follow from the fitted gain and terminations in analysis/predistort.tcl; the TAA's headroom shown over 0.45 V each way
     - taa_headroom over 0.45 V; offset_mismatch printed; analysis/predistort_values.txt
