# CLUNE build, lane and checks

PYTHON   := .venv/bin/python
XSCHEM   := xschem -n -s -q -x --tcl 'set undo_type memory'
CELLS    := $(basename $(notdir $(wildcard circuits/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist venv lane check test plots clean

all: netlist

# netlist the leaf cells
netlist: $(NETLISTS)

build/%.spice: circuits/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# project-local Python
venv: .venv/.stamp

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# lane at the typical corner, with its eye plot
lane: netlist venv
	signoff sim signoff/clune.toml lane --corner tt
	$(PYTHON) -m clune.plots eye build/signoff/clune.sim.lane/spec/lane/tt doc/img/eye_tt.png

# channel pulse and typical eye, committed as small PNGs
plots: lane
	signoff sim signoff/clune.toml pulse --corner tt
	$(PYTHON) -m clune.plots pulse build/signoff/clune.sim.pulse/spec/pulse/tt/pulse.npz doc/img/channel_pulse.png

test: venv
	$(PYTHON) -m pytest -q tests

check: netlist venv test
	signoff run signoff/clune.toml

clean:
	rm -rf build
