# ideal_match, attempt 2: band-limited cancellation and 2 pF at each node

## Netlist
The sink gates of the follower cancellation were fed through a 10 Mohm, 0.27 pF low-pass (59 kHz),
so that the followers are plain above it, and each FDNR node had 2 pF of MIM to vmid. The mirrors
were 4/2 um NMOS diodes.

## Run
`signoff sim signoff/ladder.toml ac --corner tt --samples 0` on the schematic at tt, trim code 1;
stability from the loop bench and a kicked transient of one FDNR in the test connection.

## Figure
ideal_dev_db 4.66 dB (ripple_db 3.30 dB, f3db_hz 2732 Hz, stop_db 52.4 dB). Stable at tt with 33 to
50 degrees of FDNR loop margin in the ladder. The output noise was 686 uVrms against 400, from the
4/2 um mirrors, so this netlist could not be kept.
