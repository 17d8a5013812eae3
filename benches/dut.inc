* logic inputs from a 1.8 V driver through 1 kohm, trim code 1 unless a bench
* picks another; a level of 1 drives vddl
vsel0 sel0_s 0 {sel0_level*vddl}
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 {sel1_level*vddl}
rsel1 sel1_s sel1 1k
vsel2 sel2_s 0 {sel2_level*vddl}
rsel2 sel2_s sel2 1k
vsel3 sel3_s 0 {sel3_level*vddl}
rsel3 sel3_s sel3 1k
vft0 ft0_s 0 {ft0_level*vddl}
rft0 ft0_s ftrim0 1k
vft1 ft1_s 0 {ft1_level*vddl}
rft1 ft1_s ftrim1 1k
.param sel0_level=0 sel1_level=0 sel2_level=0 sel3_level=0 ft0_level=1 ft1_level=0

* the drawn fdnr2 splits each matched resistor into halves in common centroid, and at their
* inner nodes the operating point's first newton pass drove the kit resistor's voltage
* coefficient into overflow; gmin stepping from the start avoids it, the circuit is unchanged
.option noopiter

* the ip, the adc's sampling capacitor and the test pad; the top cell is not in the
* library, which lists leaf cells so that the drawn fdnr2 is simulated from its layout
.include cells/yucladderfilter.spice
xdut in out vmid test sel0 sel1 sel2 sel3 ftrim0 ftrim1 avdd 0 vddl yucladderfilter
cadc out 0 5p
cpad test 0 2p

* the source ahead takes its bias from vmid through a high-impedance input and returns its
* signal current to avss; each bench adds vin from srcb to src
esrc srcb 0 vmid 0 1
rsrc src in 1k
