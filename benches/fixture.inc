.include benches/supply.inc
.include benches/dut.inc
