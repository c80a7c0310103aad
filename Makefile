PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise function startup startup_slow startup_held

.PHONY: all typical test pytest signoff trim plot cases clean

all: typical

# typical benches and the results table
typical: build
	@for bench in $(BENCHES); do \
	  signoff sim signoff/legwin.toml $$bench --corner tt --samples 0 > build/typical.$$bench.log 2>&1 || exit 1; \
	done
	$(PYTHON) scripts/results_table.py build/typical.*.log

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, whole; the verdict is the last line of each
signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# rewrites spice/trim.spice from a sweep of the eight codes at each corner
trim:
	$(PYTHON) scripts/make_trim.py

# doc/sparam.png from the sparam runs of the last signoff run
plot:
	$(PYTHON) scripts/plot_sparam.py build/signoff/legwin/spec/sparam doc/sparam.png

# the reader's ngspice layout cases, first rows of each file
cases: build
	mkdir -p build/cases
	cp tests/cases/ngspice_layout.sp build/cases/
	cd build/cases && ngspice -b ngspice_layout.sp > ngspice_layout.log 2>&1
	head -n 4 build/cases/ngspice_sparam.dat > tests/cases/ngspice_sparam.dat
	head -n 3 build/cases/ngspice_noise.dat > tests/cases/ngspice_noise.dat
	head -n 4 build/cases/ngspice_function.dat > tests/cases/ngspice_function.dat

build:
	mkdir -p build

clean:
	rm -rf build
