# Gorset build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/gorset.toml
CORNER ?= tt
# KLayout's Python, for the layout picture
PYTHON_EXE ?= python3

.PHONY: setup test signoff bench logic crossings plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }

test: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: setup layout
	signoff run $(CONFIG)

# the drawn ring, from its Magic script
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl > build/layout/ring.log 2>&1 || { tail -20 build/layout/ring.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -20 build/layout/ring.log; exit 1; }

# one bench at one corner while designing, e.g. make bench BENCH=vco CORNER=ss
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# logic bench and reset test in Icarus, outside signoff
logic: setup
	$(PYTHON) benches/logic/run.py

# every block bench once at the crossings of the specification's ranges, outside CI (about an hour on 3 cores)
crossings: setup
	$(PYTHON) scripts/crossings.py

# layout and tuning pictures of the drawn ring in doc/, outside CI; make layout writes the GDS
plots: setup
	@test -f build/layout/ring.gds || { echo "plots: build/layout/ring.gds is missing, run make layout first"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON_EXE) scripts/plot_layout.py
	$(PYTHON) scripts/tuning.py

clean:
	rm -rf build
