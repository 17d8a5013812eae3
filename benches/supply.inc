* supplies through their board resistance
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 2
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl 10
