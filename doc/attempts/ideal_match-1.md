# ideal_match, attempt 1: follower cancellation at full bandwidth

## Netlist
The first transistor netlist before stabilisation. Each TAA's NMOS input followers were sunk by a
copy of their own side's PMOS follower current at full bandwidth, so that the two followers' 1/gm
cancelled in the Cs path. The FDNR nodes had no capacitor of their own, and the mirrors were
4/2 um NMOS diodes with 0.2 V of degeneration. The bench source then referred its signal to the
IP's vmid pin.

## Run
`signoff sim signoff/ladder.toml ac --corner tt --samples 0` on the schematic at tt (3.3 V, 27 C),
trim code 1. A transient of one FDNR in the test connection, kicked by a 20 nA pulse, was run
beside it to check stability.

## Figure
ideal_dev_db 5.13 dB (ripple_db 1.80 dB, f3db_hz 2709 Hz). The netlist was not stable: every FDNR
oscillated at 1.2 to 2.6 Vpp between 2 and 3 MHz, so the AC figure describes an operating point
that the circuit does not hold. The TAA's inner cancellation loop has a lightly damped pole pair
near 300 kHz that turns Ym by 180 degrees where the FDNR loop gain is still far above 1.
