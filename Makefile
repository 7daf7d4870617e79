PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(LEAVES))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/saunify_*.tcl))
# drawn cells simulated from their merged extraction (extracted = in signoff/saunify.toml)
MERGED := build/extracted_merged/saunify_comparator.spice build/extracted_merged/saunify_quantizer.spice \
	build/extracted_merged/saunify_quantizer_rot.spice

.PHONY: all netlist layout extracted cosim clean

all: netlist layout extracted cosim

netlist: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the target is checked
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# the quantizer places the cells of the other scripts
build/layout/saunify_quantizer.gds: build/layout/saunify_comparator.gds build/layout/saunify_levelshift.gds \
	build/layout/saunify_string.gds
build/layout/saunify_quantizer_rot.gds: build/layout/saunify_comparator.gds build/layout/saunify_levelshift.gds \
	build/layout/saunify_vcmdiv.gds build/layout/saunify_rotator.gds

# each script draws its cell in the current folder and writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no layout $@"; tail -20 $(dir $@)$*.log; exit 1; }

extracted: $(MERGED) build/extracted/saunify_rotator.spice

# Magic's extraction, matched and with the schematic's port order
.PRECIOUS: build/extracted/%.spice
build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice
	signoff extract signoff/saunify_quantizer_core.toml $*

# the row is judged in its own configuration, with its SPICE schematic
build/extracted/saunify_quantizer.spice: build/layout/saunify_quantizer.gds cells/saunify_quantizer.spice \
	build/netlist/saunify_comparator.spice build/netlist/saunify_levelshift.spice build/netlist/saunify_string.spice
	signoff extract signoff/saunify_quantizer.toml saunify_quantizer

build/extracted/saunify_quantizer_rot.spice: build/layout/saunify_quantizer_rot.gds cells/saunify_quantizer_rot.spice \
	cells/saunify_rotator.spice build/netlist/saunify_comparator.spice build/netlist/saunify_levelshift.spice \
	build/netlist/saunify_vcmdiv.spice
	signoff extract signoff/saunify_quantizer.toml saunify_quantizer_rot

build/extracted/saunify_rotator.spice: build/layout/saunify_rotator.gds cells/saunify_rotator.spice
	signoff extract signoff/saunify_quantizer.toml saunify_rotator

# parallel fingers merged and shorted dummies dropped, for shorter transients
build/extracted_merged/%.spice: build/extracted/%.spice layout/merge_extracted.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/merge_extracted.py $< $@

# the pointer as Icarus code for ngspice's d_cosim (simulation="ivlng")
cosim: build/cosim/saunify_pointer_cosim

build/cosim/saunify_pointer_cosim: benches/saunify_pointer_cosim.sv rtl/saunify_pointer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build

CROSSING_CORNERS := ss,ff_1v7,ss_rc_low,ff_rc_high
CROSSING_BENCHES := bias_startup ota1_ac ota2_ac clockgen latch_settle modulator

.PHONY: test modulator model agreement-full modulator-rot test-modes decimator decimator-flow curves crossings core-png schematic-png
test:
	$(PYTHON) -m pip install -q --root-user-action=ignore --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# tt at its own supply alone, three runs: signoff sim gives every row's `at` to
# the corners named, so `--corner tt` alone also ran tt at the low-supply row's
# 1.7 V (six runs, design review finding 28); --at sets tt's own supply on all rows.
# signoff keeps the bench's output in command.log, where each run reports its progress.
TT_VDD = $(shell $(PYTHON) -c 'import tomllib; print(next(c["vdd"] for c in \
	tomllib.load(open("signoff/saunify.limits.toml", "rb"))["corner"] if c["name"] == "tt"))')
modulator: netlist layout extracted
	@echo "progress: tail -f build/signoff/saunify.sim.modulator/spec/modulator/tt_vdd_$(TT_VDD)/command.log"
	signoff sim signoff/saunify.toml modulator --corner tt --samples 0 --at vdd=$(TT_VDD)

# real-number model at the typical corner, with its block runs
model: netlist layout extracted
	signoff sim signoff/saunify.toml model --corner tt --samples 0

# model against transistors near full scale at the typical corner, outside CI (one run)
agreement-full: netlist layout extracted cosim
	signoff sim signoff/saunify.toml model_agreement_full --corner tt --samples 0 --at vdd=$(TT_VDD)

# the rotated variant with ROT high at tt, ss and ff, outside CI (nine runs)
modulator-rot: netlist layout extracted cosim
	signoff sim signoff/saunify.toml modulator_rot --corner tt,ss,ff --samples 0 --out build/modulator-rot

# production test modes at the slow and fast corners, outside CI (six runs)
test-modes: netlist layout extracted
	signoff sim signoff/saunify.toml test_modes --corner ss,ff --samples 0

# decimator and pointer benches and reset tests in Icarus
decimator:
	$(PYTHON) benches/decimator.py bench
	$(PYTHON) benches/decimator.py reset

# decimator and pointer through the stock OpenROAD flow, in build/decimator/flow
decimator-flow:
	$(PYTHON) flow/decimator_flow.py

# datasheet curves from the folders of one sign-off run
RUN ?= build/signoff/saunify/spec
curves:
	$(PYTHON) doc/plot_curves.py --sweep-run $(RUN)/model/ss_temp_105 --sweep-corner "ss, 1.7 V, 105 C" \
		--transfer-run $(RUN)/model/tt --modulator-run $(RUN)/modulator/tt --transfer-corner "tt, 1.8 V, 27 C"

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlist layout extracted
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench"; \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
			--out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.log; \
	done

# picture of the drawn core for the README
core-png: layout
	klayout -zz -r layout/plot_core.py -rd out=doc/img/quantizer_core.png

# pictures of the OTA1 and comparator schematics for the datasheet
schematic-png:
	$(PYTHON) doc/schematic_png.py
