.subckt rtrim a b t0 t0b t1 t1b avdd avss r=1e6 rsw=0
* 0.88 r fixed, then 0.12 r and 0.24 r segments shorted by ftrim
* lengths from the kit's 0p69 body, 3154 ohm/um plus 184 ohm of heads
* rsw is the on resistance in series with this resistor (ladder switch
* plus the closed 0.24 r segment switch), taken off the fixed part
xfix a m1 avss sky130_fd_pr__res_xhigh_po_0p69 l={(0.88*r-rsw-184)/3154+0.0592}
xlo m1 m2 avss sky130_fd_pr__res_xhigh_po_0p69 l={(0.12*r-184)/3154+0.0592}
xhi m2 b avss sky130_fd_pr__res_xhigh_po_0p69 l={(0.24*r-184)/3154+0.0592}

* segment shorts, closed while the trim bit is low
xslo m1 m2 t0b t0 avdd avss tgate
xshi m2 b t1b t1 avdd avss tgate
.ends rtrim
