.subckt tgate a b en enb avdd avss
* the pmos is four times wider because at slow the nmos cuts off near mid-supply plus 0.45 V
* minimum length for the least capacitance at a given on resistance
xn a en b avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a enb b avdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends tgate
