# Gorset build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/gorset.toml
CORNER ?= tt
# KLayout's Python, for the layout picture
PYTHON_EXE ?= python3

.PHONY: setup test signoff bench logic crossings strikes layout plots clean loop-full

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }

test: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

# every configuration: the whole chip's rows, then the drawn ring alone; the command benches' further simulations
# share one slot, so the load stays at 8 cores
signoff: setup layout
	rm -rf build/slots && mkdir -p build/slots && touch build/slots/slot0
	status=0; GORSET_SLOTS=$(CURDIR)/build/slots signoff run -j 7 signoff/gorset.toml || status=1; \
	signoff run signoff/ring.toml || status=1; exit $$status

# one bench at one corner while designing, e.g. make bench BENCH=vco CORNER=ss
bench: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the settling run on the whole transistor loop in pieces at one corner, outside CI (about an hour on 2 cores)
loop-full: setup layout
	rm -rf build/loop-full/slots && mkdir -p build/loop-full/slots && touch build/loop-full/slots/slot0
	GORSET_SLOTS=$${GORSET_SLOTS:-$(CURDIR)/build/loop-full/slots} signoff sim model/loop_full.toml loop_full --corner $(CORNER) --out build/loop-full/sim-$(CORNER)
	cat build/loop-full/settle-$(CORNER).txt

# small phase steps on the transistor loop at the bottom, middle and top of the window and at the model's deciding
# cases of the bandwidth rows at every corner, and doc/loop-edges.md, outside CI (about 1 to 1.5 hours and 5 to 6 CPU
# hours on 6 cores of a half-loaded machine, twice that when it is full); a rerun keeps the runs that finished
.PHONY: loop-edges
loop-edges: setup layout
	$(PYTHON) scripts/loop_edges.py build/loop-edges --jobs 6

# the loop bench's twin with no phase step at every corner, and doc/zero-step.md, outside CI (about an hour on
# 2 cores); a rerun keeps the runs that finished
.PHONY: zero-step
zero-step: setup layout
	$(PYTHON) scripts/zero_step.py build/zero-step --jobs 2

# logic bench and reset test in Icarus, outside signoff
logic: setup
	$(PYTHON) benches/logic/run.py

# the logic through the OpenROAD flow to a routed block, outside signoff (about 10 minutes on one core)
.PHONY: flow
flow:
	$(PYTHON) flow/run.py build/flow

# every block bench once at the crossings of the specification's ranges, outside CI (about an hour on 3 cores)
crossings: setup
	$(PYTHON) scripts/crossings.py

# 100 fC deposits into every node class of the closed loop at tt and doc/strikes.md, outside CI (about three
# hours on 3 cores); a rerun keeps the runs that finished
strikes: setup layout
	$(PYTHON) scripts/strikes.py build/strikes

# the drawn ring, from its Magic script, and its extracted netlist with the fingers merged
layout: build/layout/ring.spice

build/layout/ring.gds: layout/ring.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl > build/layout/ring.log 2>&1 || { tail -20 build/layout/ring.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -20 build/layout/ring.log; exit 1; }

build/layout/ring.spice: build/layout/ring.gds cells/ring.sp layout/extract.toml scripts/merge_fingers.py
	signoff extract layout/extract.toml ring
	$(PYTHON) scripts/merge_fingers.py build/extracted/ring.spice $@

# tuning curves of the extracted ring at the three corners and the layout picture, outside CI (about 20 minutes
# on 3 cores)
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) scripts/tuning.py
	$(PYTHON) scripts/lock_plot.py
	$(PYTHON) scripts/phase_noise.py $(firstword $(wildcard build/signoff/gorset/spec/noise/tt/noise_budget.csv) $(PHASE_NOISE_CSV))
	$(PYTHON_EXE) scripts/plot_layout.py

clean:
	rm -rf build
