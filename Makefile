CELLS = phase_generator level_shifter down_shifter gate_buffer_n gate_buffer_p transmission_gate
BLOCKS = phase_generator level_shifter down_shifter gate_buffer transmission_gate
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CONFIG = signoff/clockphase.toml
SIM = signoff sim $(CONFIG)

XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist typical blocks test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, so make one first
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

benches/powerdown_stimulus.spice: benches/powerdown_stimulus.py
	python3 $<

# the whole circuit at typical, without mismatch
typical: netlist
	$(SIM) phases --corner tt --samples 0
	$(SIM) function --corner tt --samples 0

blocks: netlist
	@for block in $(BLOCKS); do $(SIM) $$block --corner tt --samples 0 || exit 1; done

test:
	python3 -m pytest -q tests

signoff: netlist benches/powerdown_stimulus.spice
	signoff run $(CONFIG)

clean:
	rm -rf build
