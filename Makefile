PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIGS = $(wildcard signoff/*.toml)

# Which adc runs the kit's model stops changes with any change of the circuit, typ included, so the
# stand-in covers all six and the rows that they judge stand pending under 'tool:'.
GATEOFF_RUNS = typ_mode_0 typ_mode_1 slow_mode_0 slow_mode_1 fast_mode_0 fast_mode_1
GATEOFF_MODELS = build/models/gateoff

.PHONY: all build demo test unit signoff gateoff stop-repro blocks sine comp-memory overload clean
.DELETE_ON_ERROR:

all: demo

build: $(NETLISTS) build/taps.spice

# xschem needs a home folder of its own, and several started in one second need the memory undo
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

build/taps.spice: cupfir/taps.py cupfir/loopsim.py cupfir/ctloop.py cupfir/measured_blocks.json
	@mkdir -p $(@D)
	$(PYTHON) -m cupfir.taps --blocks cupfir/measured_blocks.json --spice $@ --json build/taps.json

# ADC TESTBENCH WITH THE SG13_LV GATE CURRENT OFF
$(GATEOFF_MODELS)/cornerMOSlv.lib: cupfir/gateoff.py
	$(PYTHON) -m cupfir.gateoff models --out $(@D)

build/gateoff/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/taps.spice benches/adc.sp spice/*.spice cupfir/bitstream.py
	$(PYTHON) -m cupfir.gateoff run --run $* --models $(GATEOFF_MODELS) --out $(@D)

gateoff: $(GATEOFF_RUNS:%=build/gateoff/%/figures.txt)

# the comparator alone stops on the kit's cards and runs through on the copy
stop-repro: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS)
	$(PYTHON) -m cupfir.gateoff stop --models $(GATEOFF_MODELS) --out build/gateoff/stop

# LOOP TUNING, OUTSIDE CI
# The blocks are measured with the taps of the last build, and the tap script refits to them, so a
# new measurement changes the taps of the next build.
blocks: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/taps.spice benches/loop_ac.sp benches/loop_pulse.sp
	$(PYTHON) -m cupfir.blocks --models $(GATEOFF_MODELS) --out build/blocks --json cupfir/measured_blocks.json

# whole modulator, -6 dBFS sine, 4096 samples, at typ in both modes (over two hours a run)
SINE_RUNS = typ_mode_0 typ_mode_1
build/sine/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/taps.spice benches/adc_sine.sp spice/*.spice cupfir/sine.py
	$(PYTHON) -m cupfir.sine --mode $(lastword $(subst _, ,$*)) --models $(GATEOFF_MODELS) --out $(@D)

sine: $(SINE_RUNS:%=build/sine/%/figures.txt)

# the comparator's memory of its last decision, at every corner and mode, for the model
MEMORY_RUNS = typ_mode_0 typ_mode_1 slow_mode_0 slow_mode_1 fast_mode_0 fast_mode_1
build/comp_memory/%/figures.txt: $(NETLISTS) benches/comp_memory.sp spice/delay_line.spice cupfir/compmemory.py
	$(PYTHON) -m cupfir.compmemory --run $* --out $(@D)

comp-memory: $(MEMORY_RUNS:%=build/comp_memory/%/figures.txt)
	@cat $^

# overload recovery at the slow and fast corners, outside CI; a run that the kit's cards stop is
# repeated with the gate current off
OVERLOAD_RUNS = slow_mode_0 slow_mode_1 fast_mode_0 fast_mode_1
build/overload/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/taps.spice benches/overload.sp spice/*.spice cupfir/overload.py
	$(PYTHON) -m cupfir.overload --run $* --models $(GATEOFF_MODELS) --out $(@D)

overload: $(OVERLOAD_RUNS:%=build/overload/%/figures.txt)
	@cat $^

demo: build
	signoff sim signoff/cupfir.toml adc --corner typ

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; $(SIGNOFF_NICE) signoff run $$config || exit 1; done

# The slow-corner run with the gate current off is the longest of CI, so signoff runs beside the
# four stand-ins at a lower priority and fills the cores that they leave.
test: unit
	$(MAKE) --no-print-directory -j $(words signoff $(GATEOFF_RUNS)) signoff gateoff SIGNOFF_NICE="nice -n 10"

clean:
	rm -rf build
