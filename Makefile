PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all build demo test unit signoff clean

all: demo

build: $(NETLISTS) build/taps.spice

# xschem needs a home folder of its own, and several started in one second need the memory undo
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

build/taps.spice: cupfir/taps.py cupfir/loopsim.py
	@mkdir -p $(@D)
	$(PYTHON) -m cupfir.taps --spice $@ --json build/taps.json

demo: build
	signoff sim signoff/cupfir.toml adc --corner typ

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
