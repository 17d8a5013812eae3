SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = build/signoff/ladder.sim

.PHONY: all deps test unit signoff ac-plot cases clean

all: test

# tools the benches and plots call, on a fresh machine
deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "$(SIGNOFF) is missing"; exit 1; }
	@command -v tclsh >/dev/null || { apt-get update && apt-get install -y tcl; }
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }

test: deps unit signoff

unit: deps
	tclsh tests/all.tcl

signoff: deps
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the ladder's ac response at typical beside the ideal ladder; sim exits non-zero on a missed
# row, so the plot goes on where the run wrote its data (the run folder starts empty)
ac-plot: deps
	-$(SIGNOFF) sim signoff/ladder.toml ac --corner tt --samples 0
	test -s $(SIM).ac/spec/ac/tt/ac.dat
	gnuplot -e "data='$(SIM).ac/spec/ac/tt/ac.dat'; out='doc/ac_tt.png'" doc/ac.gp

cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
