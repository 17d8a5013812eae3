SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = build/signoff/ladder.sim

.PHONY: all deps test unit signoff ac-plot cases clean layout layout-png macro crossings predistort

all: test

# tools the benches and plots call, on a fresh machine
deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "$(SIGNOFF) is missing"; exit 1; }
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is missing"; exit 1; }
	@command -v openvaf >/dev/null || { echo "openvaf is missing: the TAA model cannot be compiled"; exit 1; }
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "Icarus Verilog (iverilog, vvp) is missing"; exit 1; }
	@command -v yosys >/dev/null || { echo "yosys is missing"; exit 1; }
	@command -v openroad >/dev/null || { echo "openroad is missing"; exit 1; }
	@test -n "$(FLOW_HOME)" && test -d "$(FLOW_HOME)" || { echo "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"; exit 1; }
	@command -v tclsh >/dev/null || { apt-get update && apt-get install -y tcl; }
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }

test: deps unit layout signoff

unit: deps
	tclsh tests/all.tcl

signoff: deps layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the ladder's ac response at the three corners beside the ideal ladder, the passband in detail,
# and the output noise density at tt; sim exits non-zero on a missed row, so the plots go on
# where the run wrote its data (the run folders start empty)
ac-plot: deps
	-$(SIGNOFF) sim signoff/ladder.toml ac --corner tt,slow,fast --samples 0
	for corner in tt slow fast; do test -s $(SIM).ac/spec/ac/$$corner/ac.dat; done
	gnuplot -e "tt='$(SIM).ac/spec/ac/tt/ac.dat'; slow='$(SIM).ac/spec/ac/slow/ac.dat'; \
	    fast='$(SIM).ac/spec/ac/fast/ac.dat'; out='doc/ac_corners.png'; \
	    passband='doc/passband.png'" doc/ac.gp
	-$(SIGNOFF) sim signoff/ladder.toml noise --corner tt
	test -s $(SIM).noise/spec/noise/tt/onoise.dat
	gnuplot -e "data='$(SIM).noise/spec/noise/tt/onoise.dat'; out='doc/noise_tt.png'" doc/noise.gp

cases:
	tclsh tests/cases/make_cases.tcl
	tclsh tests/cases/make_loop_cases.tcl
	cd tests/cases && ngspice -b ladder_ideal.sp > /dev/null

# fdnr2's layout from the kit's device generators; magic exits 0 on a script error, so the
# gds is removed first and must come back
layout:
	rm -f build/layout/fdnr2.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/fdnr2.tcl < /dev/null
	test -s build/layout/fdnr2.gds

layout-png: layout
	klayout -zz -rd gds=build/layout/fdnr2.gds -rd png=doc/fdnr2_layout.png -r layout/plot.py

# the ladder with fdnr macromodels at four parasitic-pole frequencies (outside ci); study
# values go in ARGS, as name=value
macro:
	tclsh analysis/macro.tcl $(ARGS)

# each block's shortest bench at the crossings of the specification's ranges (outside ci);
# a missed row does not stop the others, and each run's figures go to its log
CROSSINGS = slow_cold_low_passives fast_hot_high_passives fast_hot_low_supply sf fs
crossings: deps
	@mkdir -p build/crossings
	@for bench in taa bias buffer vmid lshift ac loop; do for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim analysis/crossings.toml $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    head -1 build/crossings/$$bench.$$corner.log; \
	done; done

# the ladder's predistortion outside ci: the shunt arms measured in place at tt, slow and
# fast, and the ladder's resistors and terminations fitted to them, written to
# analysis/predistort_values.txt; ARGS=--reuse fits again on the last runs
predistort: deps layout
	@echo 'package require math::optimize' | tclsh >/dev/null 2>&1 || { apt-get update && apt-get install -y tcllib; }
	tclsh analysis/predistort.tcl $(ARGS)

clean:
	rm -rf build

# the filter of model taas outside ci: ripple and f-3dB at every trim code and corner, thd
# against input level and a 200-sample mismatch spread, written to build/model_records/summary.md
.PHONY: model-records
model-records: deps
	tclsh analysis/model_records.tcl
	gnuplot -e "data='build/model_records/thd_level.dat'; out='doc/thd_level.png'" analysis/thd_level.gp
