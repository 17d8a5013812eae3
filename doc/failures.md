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
