CELLS = phase_generator level_shifter down_shifter gate_buffer_n gate_buffer_p transmission_gate
BLOCKS = phase_generator level_shifter down_shifter gate_buffer transmission_gate
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/layout/%.mag)
CONFIG = signoff/clockphase.toml
SIM = signoff sim $(CONFIG)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
STIMULI = benches/powerdown_stimulus.spice benches/pulses_stimulus.spice
EXTRACTED = build/extracted/clockphase.spice
WIRED = build/netlist/clockphase_wired.spice

XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist layout picture typical schematic sampling clock-pulses blocks crossings powerup-mismatch classic model-sweep model-runts plots noise test signoff clean

all: netlist layout

netlist: $(NETLISTS) build/netlist/clockphase.spice

layout: build/layout/clockphase.mag

# xschem exits 1 with no netlist where HOME has no .xschem folder, so make one first
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# the top and its leaf subcircuits in one file, the schematic that the layout is matched against
build/netlist/clockphase.spice: spice/clockphase.spice $(NETLISTS)
	cat $^ > $@

# each script draws its cell into the current folder; the top reads the leaf cells from there
build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< > $*.log 2>&1 || { cat $*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

build/layout/clockphase.mag: $(LAYOUTS)

# the layout picture of the datasheet and README, drawn by KLayout from the GDS that Magic writes
picture: doc/layout.png

build/layout/clockphase.gds: build/layout/clockphase.mag layout/write_gds.tcl
	cd build/layout && $(MAGIC) ../../layout/write_gds.tcl > write_gds.log 2>&1
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

doc/layout.png: build/layout/clockphase.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 700

$(STIMULI): benches/powerdown_stimulus.py
	python3 $<

benches/clock_pulses_stimulus.spice: benches/clock_pulses_stimulus.py measure/clock_pulses.py
	python3 $<

# the whole circuit at typical on its extracted netlist, without mismatch
typical: netlist layout
	$(SIM) phases --corner tt --samples 0
	$(SIM) function --corner tt --samples 0

# the drawn top's extraction, whose wiring capacitance the schematic run carries on every net
$(EXTRACTED): build/layout/clockphase.mag signoff/clockphase_drawn.toml
	signoff extract signoff/clockphase_drawn.toml clockphase
	@test -s $@ || { echo "signoff extract wrote no $@" >&2; exit 1; }

$(WIRED): $(EXTRACTED) spice/clockphase.spice $(NETLISTS) benches/wired_schematic.py measure/wiring.py
	python3 benches/wired_schematic.py $(EXTRACTED) $@

# the whole-circuit rows on the schematic with estimated wire loads at every corner, without mismatch
schematic: $(WIRED) $(STIMULI)
	$(SIM) phases function ron --schematic -D schematic=$(WIRED) --samples 0 --out build/schematic -j 3

# outside sign-off: both sampling decks at every corner, extracted, then the held error at tt and at
# ff_cold, where it is largest, into doc/held_error.png
sampling: netlist layout
	$(SIM) sampling sampling_dc --corner tt,ss_hot,ss_cold,ff_cold,fs_cold --samples 0 --out build/sampling -j 3
	python3 doc/plots/held_error.py doc/held_error.png build/sampling/spec/sampling_dc/tt build/sampling/spec/sampling_dc/ff_cold

# single clk pulses on the extracted netlist, the coarse sweep at every corner, then the fine sweeps of
# 1 ps across the width at which the arbiter resolves, high and low, at tt and ff_cold, as sign-off
# runs them; the centres are nominal source widths, and windows.toml lists any overlap
CLOCK_PULSES = $(SIM) clock_pulses --samples 0 -j 3
clock-pulses: netlist layout benches/clock_pulses_stimulus.spice
	$(CLOCK_PULSES) --corner tt,ss_hot,ss_cold,ff_cold,fs_cold --at kind=0 --out build/clock_pulses/coarse
	$(CLOCK_PULSES) --corner tt --at kind=1 --at centre=2.345e-9 --out build/clock_pulses/high_tt
	$(CLOCK_PULSES) --corner tt --at kind=2 --at centre=2.285e-9 --out build/clock_pulses/low_tt
	$(CLOCK_PULSES) --corner ff_cold --at kind=1 --at centre=1.715e-9 --out build/clock_pulses/high_ff_cold
	$(CLOCK_PULSES) --corner ff_cold --at kind=2 --at centre=1.665e-9 --out build/clock_pulses/low_ff_cold
	python3 benches/clock_pulse_windows.py build/clock_pulses > build/clock_pulses/windows.toml
	cat build/clock_pulses/windows.toml

blocks: netlist
	@for block in $(BLOCKS); do $(SIM) $$block --corner tt --samples 0 || exit 1; done

# outside sign-off: the block benches at the range crossings, into doc/crossings.rst
crossings: netlist
	python3 benches/crossings.py

# outside sign-off: power-up from 0 V over 30 mismatch samples at tt and at ff, 85 C, 3.6 V, extracted
powerup-mismatch: netlist layout
	signoff sim benches/powerup_mismatch.toml ramp --corner tt,ff_hot --samples 30 --out build/powerup_mismatch -j 4

# outside sign-off: clockphase beside the classic generator on the schematic, into doc/classic.csv and doc/classic.png
classic: netlist build/netlist/classic_generator.spice
	python3 benches/classic.py

# outside sign-off: the model's delays at every corner from the loop bench, then the model over clock
# frequency and duty, into doc/model_sweep.csv and doc/model_sweep.png
model-sweep: netlist layout
	$(SIM) loop --samples 0 --out build/model -j 2
	python3 model/sweep.py --parameters 'build/model/spec/loop/{corner}/parameters.json'

# outside sign-off: the model's delays at every corner from the loop bench, then single clk pulses from
# 0.1 ns to a whole period, high and low, each from a settled level, into doc/model_runts.csv
model-runts: netlist layout
	$(SIM) loop --samples 0 --out build/model -j 3
	python3 model/runts.py --parameters 'build/model/spec/loop/{corner}/parameters.json'

# datasheet curves: switch gates at tt on the extracted netlist, flip supply over 100 mismatch samples
plots: netlist layout
	$(SIM) phases --corner tt --samples 0 --at fclk=40e6 --at duty=0.45 --out build/plots/phases
	python3 doc/plots/gates.py build/plots/phases/spec/phases/tt_duty_0.45_fclk_40000000.0 doc/gates.png
	$(SIM) flip --corner ss_cold,fs_cold --at vdda=3.6 --out build/plots/flip -j 3
	python3 doc/plots/flip.py build/plots/flip/spec/flip doc/flip.png ss_cold_vdda_3.6 fs_cold_vdda_3.6

# outside sign-off: .noise of switch 1 at tt against kT/C, in plain ngspice because KLU breaks .noise
noise: netlist
	python3 benches/noise.py -j 3

test:
	python3 -m pytest -q tests

signoff: netlist layout $(STIMULI)
	signoff run $(CONFIG)
	signoff run signoff/clockphase_drawn.toml

clean:
	rm -rf build
