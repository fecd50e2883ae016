# Nukiva build, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/nukiva.toml
BENCH ?= gain
CORNER ?= tt
JOBS ?= 4

.PHONY: all sizer ota-sizes decoder layout layout-picture rules layout-lvs bench test signoff crossings clean

all: sizer decoder layout

# gm/ID tables of the kit devices
sizer:
	$(PYTHON) -m nukiva.sizer build --out build/sizer

ota-sizes: sizer
	$(PYTHON) -m nukiva.sizer ota --tables build/sizer

# Gate netlist of the trim decoder
decoder:
	$(PYTHON) scripts/synth_decoder.py --spice spice/trim_decoder.spice --verilog build/decoder/trim_decoder_gates.v

# Input stage layout from the kit's PCells
layout:
	$(PYTHON) layout/input_stage.py --out build/layout/input_stage.gds

# Committed picture of the layout
layout-picture:
	$(PYTHON) layout/input_stage.py --out build/layout/input_stage.gds --png doc/input_stage_layout.png

# Latch-up and wide-metal spacing rules of our own on the drawn input stage
rules: layout
	$(PYTHON) layout/rules.py build/layout/input_stage.gds

# The kit's own KLayout LVS deck on the drawn input stage, outside CI
# Its reader takes kit devices as M, R and C lines, not as subcircuit calls.
layout-lvs: layout
	rm -rf build/layout/lvs
	sed -e 's/ *\$$ .*//' -e 's/^x\([^ ]*\)\(.*sg13_lv_[np]mos\)/M\1\2/' \
	    -e 's/^x\([^ ]*\)\(.*rhigh\)/R\1\2/' -e 's/^x\([^ ]*\)\(.*cap_cmim\)/C\1\2/' \
	    spice/ota.spice spice/input_stage.spice > build/layout/input_stage.cir
	$(PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/layout/input_stage.gds --netlist=build/layout/input_stage.cir --topcell=input_stage --run_dir=build/layout/lvs 2>&1 | tee build/layout/lvs.log
	grep -q "PASS (netlists match)" build/layout/lvs.log

# One bench at one corner, e.g. make bench BENCH=stability CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: sizer
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Block benches at the corner crossings, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py -j $(JOBS)

clean:
	rm -rf build
