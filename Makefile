PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) build/netlist/int1.spice
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS = $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)

# Which adc runs the kit's model stops changes with any change of the circuit, typ included. make
# gateoff runs the stand-in at all six; CI's make gateoff-stopped at those that signoff's run stopped.
GATEOFF_RUNS = typ_mode_0 typ_mode_1 slow_mode_0 slow_mode_1 fast_mode_0 fast_mode_1
GATEOFF_MODELS = build/models/gateoff

.PHONY: all build layout extract layout-png datasheet demo test unit signoff gateoff gateoff-stopped overload-stopped release-stopped release stop-repro blocks sine distortion comp-memory noise crossings overload decimator decimator-flow clean
.DELETE_ON_ERROR:
.SECONDARY:

all: demo

build: $(NETLISTS) build/lvs/int1.spice build/taps.spice build/layout/int1.gds build/pex/int1.spice build/model/cupfir_model_tb

# The model and its sine testbench compiled once by Verilator, for the model bench's many records
build/model/cupfir_model_tb: model/cupfir_model.sv model/cupfir_model_tb.sv cupfir/model.py
	$(PYTHON) -m cupfir.model build --out $(@D)

# xschem needs a home folder of its own, and several started in one second need the memory undo
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# LVS reads no .param, so the netlists carry the tap script's sizes as numbers
build/netlist/%.spice: build/xschem/%.spice build/taps.spice cupfir/sizes.py
	@mkdir -p $(@D)
	$(PYTHON) -m cupfir.sizes --params build/taps.spice --out $@ $<

build/netlist/int1.spice: spice/rin.spice spice/fir_dac.spice spice/int1.spice build/taps.spice cupfir/sizes.py
	@mkdir -p $(@D)
	$(PYTHON) -m cupfir.sizes --params build/taps.spice --out $@ spice/rin.spice spice/fir_dac.spice spice/int1.spice

# int1 drawn alone: its own levels and the leaf cells that it holds, in one file
build/lvs/int1.spice: build/xschem/ota.spice build/xschem/capbank.spice build/xschem/dac_unit.spice \
		spice/rin.spice spice/fir_dac.spice spice/int1.spice build/taps.spice cupfir/sizes.py
	@mkdir -p $(@D)
	$(PYTHON) -m cupfir.sizes --params build/taps.spice --out $@ $(filter %.spice,$(filter-out build/taps.spice,$^))

# INT1 LAYOUT
# Magic runs in an empty folder, because it reads any cell of the same name from its own.
build/layout/int1.gds: layout/int1.tcl layout/int1_*.tcl build/taps.spice
	rm -rf build/layout/magic && mkdir -p build/layout/magic
	cd build/layout/magic && INT1_PARAMS=../../taps.spice INT1_OUT=.. \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/int1.tcl > ../magic.log 2>&1 \
		|| { cat ../magic.log; exit 1; }
	@test -s $@

layout: build/layout/int1.gds

# Magic's extraction of int1, through signoff, which also matches it against the schematic
build/extracted/int1.spice: build/layout/int1.gds build/lvs/int1.spice
	signoff extract layout/extract.toml int1
	@test -s $@

# The netlist that every run simulates, signoff's too: Magic's with its fingers and units merged and
# couplings under 1 fF grounded (each net keeps its total capacitance); see the layout notes
build/pex/int1.spice: build/extracted/int1.spice cupfir/reduce.py
	@mkdir -p $(@D)
	$(PYTHON) -m cupfir.reduce --ground-below 1e-15 --out $@ $<

extract: build/pex/int1.spice

doc/int1_layout.png: build/layout/int1.gds cupfir/layout_png.py
	$(PYTHON_EXE) -m cupfir.layout_png $< $@

layout-png: doc/int1_layout.png

# DATASHEET PLOTS
# The model's spectra and amplitude sweep, and the DC transfer read from signoff's last adc runs, or
# from the stand-in's where the kit's cards stopped. DATASHEET_PARAMS names a model parameter file.
DATASHEET_PARAMS ?=
DATASHEET_JOBS ?= 2
datasheet: build/model/cupfir_model_tb
	$(PYTHON) -m cupfir.datasheet -j $(DATASHEET_JOBS) $(if $(DATASHEET_PARAMS),--params $(DATASHEET_PARAMS))

build/taps.spice: cupfir/taps.py cupfir/loopsim.py cupfir/ctloop.py cupfir/measured_blocks.json
	@mkdir -p $(@D)
	$(PYTHON) -m cupfir.taps --blocks cupfir/measured_blocks.json --spice $@ --json build/taps.json

# ADC TESTBENCH WITH THE SG13_LV GATE CURRENT OFF
$(GATEOFF_MODELS)/cornerMOSlv.lib: cupfir/gateoff.py
	$(PYTHON) -m cupfir.gateoff models --out $(@D)

build/gateoff/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/pex/int1.spice build/taps.spice benches/adc.sp spice/*.spice cupfir/bitstream.py
	$(PYTHON) -m cupfir.gateoff run --run $* --models $(GATEOFF_MODELS) --out $(@D)

gateoff: $(GATEOFF_RUNS:%=build/gateoff/%/figures.txt)

# In CI the stand-in covers the adc and overload runs that signoff's run on the kit's cards did not finish
build/overload-standin/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/pex/int1.spice build/taps.spice benches/overload.sp spice/*.spice cupfir/overload.py
	$(PYTHON) -m cupfir.overload --run $* --models $(GATEOFF_MODELS) --out $(@D) --stand-in

overload-stopped:
	@runs="$$($(PYTHON) -m cupfir.gateoff stopped --signoff build/signoff/cupfir/spec/overload --wave overload_wave.txt typ_mode_0 typ_mode_1)" \
		&& echo "overload stand-in for the runs that the kit's cards stopped: $${runs:-none}" \
		&& { test -z "$$runs" || $(MAKE) --no-print-directory $$(for run in $$runs; do echo build/overload-standin/$$run/figures.txt; done); }

# the release runs of signoff's rows that the kit's cards stopped, with the gate current off
RELEASE_CI_RUNS = slow_level_-0.7_mode_1 slow_level_0.7_mode_1
build/release-standin/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/pex/int1.spice build/taps.spice benches/release.sp spice/*.spice cupfir/release.py
	$(PYTHON) -m cupfir.release --run $* --models $(GATEOFF_MODELS) --out $(@D) --stand-in

release-stopped:
	@runs="$$($(PYTHON) -m cupfir.gateoff stopped --signoff build/signoff/cupfir/spec/release --wave release_wave.txt $(RELEASE_CI_RUNS))" \
		&& echo "release stand-in for the runs that the kit's cards stopped: $${runs:-none}" \
		&& { test -z "$$runs" || $(MAKE) --no-print-directory $$(for run in $$runs; do echo build/release-standin/$$run/figures.txt; done); }

gateoff-stopped:
	@runs="$$($(PYTHON) -m cupfir.gateoff stopped --signoff build/signoff/cupfir/spec/adc $(GATEOFF_RUNS))" \
		&& echo "stand-in for the runs that the kit's cards stopped: $${runs:-none}" \
		&& $(MAKE) --no-print-directory gateoff GATEOFF_RUNS="$$runs"

# the comparator alone stops on the kit's cards and runs through on the copy
stop-repro: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS)
	$(PYTHON) -m cupfir.gateoff stop --models $(GATEOFF_MODELS) --out build/gateoff/stop

# LOOP TUNING, OUTSIDE CI
# The blocks are measured with the taps of the last build, and the tap script refits to them, so a
# new measurement changes the taps of the next build.
blocks: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/pex/int1.spice build/taps.spice benches/loop_ac.sp benches/loop_pulse.sp
	$(PYTHON) -m cupfir.blocks --models $(GATEOFF_MODELS) --out build/blocks --json cupfir/measured_blocks.json

# whole modulator, -6 dBFS sine, 4096 samples, at typ in both modes (over two hours a run)
SINE_RUNS = typ_mode_0 typ_mode_1
build/sine/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/pex/int1.spice build/taps.spice benches/adc_sine.sp spice/*.spice cupfir/sine.py
	$(PYTHON) -m cupfir.sine --mode $(lastword $(subst _, ,$*)) --models $(GATEOFF_MODELS) --out $(@D)

sine: $(SINE_RUNS:%=build/sine/%/figures.txt)

# the model against those sine records, on the same input at each clock edge (model notes)
distortion: sine
	$(PYTHON) -m cupfir.distortion $(SINE_RUNS:%=build/sine/%)

# the comparator's memory of its last decision, at every corner and mode, for the model
MEMORY_RUNS = typ_mode_0 typ_mode_1 slow_mode_0 slow_mode_1 fast_mode_0 fast_mode_1
build/comp_memory/%/figures.txt: $(NETLISTS) benches/comp_memory.sp spice/delay_line.spice cupfir/compmemory.py
	$(PYTHON) -m cupfir.compmemory --run $* --out $(@D)

comp-memory: $(MEMORY_RUNS:%=build/comp_memory/%/figures.txt)
	@cat $^

# INT1 NOISE ALONE
build/noise_estimate/table.md: $(NETLISTS) build/taps.spice benches/int1_noise.sp benches/int1_servo.inc spice/*.spice cupfir/noise.py
	signoff sim signoff/cupfir.toml int1_noise --corner typ,slow,fast --at mode=0,1 -j 2 --out $(@D) \
		> $(@D).txt 2>&1; status=$$?; cat $(@D).txt; test $$status -eq 0 && ! grep -q "ERROR" $(@D).txt
	@cp $(@D)/spec/table.md $@

noise: build/noise_estimate/table.md

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at each crossing of the ranges, two runs at a time with one core
# each. A run that fails is kept in its log and fails the target after all have run.
CROSSINGS = cold_slow hot_fast_low_supply slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES = int1_loop int2_loop comp_delay fir_taps int1_psrr int1_noise
CROSSING_MODES = int1_loop int2_loop int1_psrr int1_noise
CROSSING_LOGS = $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(corner)/%.txt))
crossing_corner = $(firstword $(subst /, ,$*))
crossing_bench = $(lastword $(subst /, ,$*))

build/crossings/%.txt: $(NETLISTS) build/taps.spice crossings/crossings.toml signoff/cupfir.toml
	@mkdir -p $(@D)
	signoff sim crossings/crossings.toml $(crossing_bench) --corner $(crossing_corner) -j 1 \
		$(if $(filter $(crossing_bench),$(CROSSING_MODES)),--at mode=0$(comma)1) \
		--out build/crossings/$* > $@.part 2>&1 || echo "exit status $$?" >> $@.part
	@mv $@.part $@

comma = ,

crossings: build
	@$(MAKE) --no-print-directory -k -j 2 $(CROSSING_LOGS)
	@for log in $(CROSSING_LOGS); do echo "== $$log"; cat $$log; done
	@! grep -l "exit status\|ERROR" $(CROSSING_LOGS)

# overload recovery at the slow and fast corners, outside CI; a run that the kit's cards stop is
# repeated with the gate current off
OVERLOAD_RUNS = slow_mode_0 slow_mode_1 fast_mode_0 fast_mode_1
build/overload/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/pex/int1.spice build/taps.spice benches/overload.sp spice/*.spice cupfir/overload.py
	$(PYTHON) -m cupfir.overload --run $* --models $(GATEOFF_MODELS) --out $(@D)

overload: $(OVERLOAD_RUNS:%=build/overload/%/figures.txt)
	@cat $^

# release from rst_n with 0.7 of full scale applied, at typ, slow and fast in both modes, outside CI;
# a run that the kit's cards stop is repeated with the gate current off
RELEASE_RUNS = $(foreach corner,typ slow fast,$(foreach level,-0.7 0.7,$(foreach mode,0 1,$(corner)_level_$(level)_mode_$(mode))))
build/release/%/figures.txt: $(GATEOFF_MODELS)/cornerMOSlv.lib $(NETLISTS) build/pex/int1.spice build/taps.spice benches/release.sp spice/*.spice cupfir/release.py
	$(PYTHON) -m cupfir.release --run $* --models $(GATEOFF_MODELS) --out $(@D)

release: $(RELEASE_RUNS:%=build/release/%/figures.txt)
	@cat $^

# SINC3 DECIMATOR
# the reset test and the bench around model/cupfir_model.sv, in Icarus
decimator:
	$(PYTHON) -m cupfir.decimator sim --out build/decimator/sim

# the stock OpenROAD flow on one thread, in a copy under build/flow/decimator
decimator-flow:
	$(PYTHON) -m cupfir.decimator flow --out build/flow/decimator

demo: build
	signoff sim signoff/cupfir.toml adc --corner typ

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run -j $(JOBS) $$config || exit 1; done

# Signoff and the stand-ins each run a transient per corner and mode. They run one after the
# other, because on two cores a run that shares its core passes signoff's bench time-out.
test: unit
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory -j $(JOBS) gateoff-stopped overload-stopped release-stopped

clean:
	rm -rf build
