# Gorset build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/gorset.toml
CORNER ?= tt

.PHONY: setup test signoff bench logic crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }

test: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: setup
	signoff run $(CONFIG)

# one bench at one corner while designing, e.g. make bench BENCH=vco CORNER=ss
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# logic bench and reset test in Icarus, outside signoff
logic: setup
	$(PYTHON) benches/logic/run.py

# every block bench once at the crossings of the specification's ranges, outside CI (about an hour on 3 cores)
crossings: setup
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
