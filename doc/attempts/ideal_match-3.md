# ideal_match, attempt 3: band-limited cancellation, 3 pF at each node, 8/4 um mirrors

## Netlist
The landed first netlist: the 59 kHz band-limited cancellation of attempt 2, NMOS mirrors enlarged
to 8/4 um for the noise row, and 3 pF of MIM from each FDNR node to vmid to bring the loop margin
back after the larger mirrors' gate capacitance.

## Run
`signoff sim signoff/ladder.toml ac --corner tt --samples 0` on the schematic at tt, trim code 1.

## Figure
ideal_dev_db 6.10 dB (ripple_db 3.97 dB, f3db_hz 2607 Hz, stop_db 47.9 dB, pass_db -8.14 dB). The
noise row is met (355 uVrms). Each FDNR has a Q of about 10 at 3 kHz (fdnr bench, phase error 106
to 125 mrad), of which the 3 pF node capacitor makes about 58 mrad and the TAAs' residual lag the
rest.

## Why the row is out of reach
The ladder needs an FDNR phase error near 9 mrad at 3 kHz for 0.5 dB with the kit's passives and
switches already spending 0.38 dB. A phase lag in an FDNR is loss, which damps the ladder; a lag
that comes from parasitic poles above the passband turns into negative loss near those poles. The
architecture's macromodel study of the whole ladder (natural frequencies of the network, every new
mode damped at least 0.1) gives 0.70 dB at best, with two parasitic poles per TAA at 50 MHz and the
element values predistorted. Poles that high need several times the mirror current at equal
noise, beyond the 80 uW and 400 uVrms rows.
