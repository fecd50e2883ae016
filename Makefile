# Nukiva build, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/nukiva.toml
BENCH ?= gain
CORNER ?= tt
JOBS ?= 4

.PHONY: all sizer ota-sizes decoder model flow layout layout-picture rules layout-lvs bench test signoff crossings \
	model-montecarlo model-linearity plots clean

all: sizer decoder model layout

# gm/ID tables of the kit devices
sizer:
	$(PYTHON) -m nukiva.sizer build --out build/sizer

ota-sizes: sizer
	$(PYTHON) -m nukiva.sizer ota --tables build/sizer

# Gate netlist of the trim decoder
decoder:
	$(PYTHON) scripts/synth_decoder.py --spice spice/trim_decoder.spice --verilog build/decoder/trim_decoder_gates.v

# Verilog-A model for ngspice
model:
	mkdir -p build/model
	openvaf model/nukiva.va -o build/model/nukiva.osdi

# Trim decoder through the kit's stock OpenROAD flow
flow:
	bash flow/run.sh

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

# Trim Monte Carlo and linearity on the model, outside CI
# The model card comes from the model bench at tt and the spread from transistor mismatch samples.
SAMPLES ?= 150
DRAWS ?= 2000
MODEL_CARD := build/records/model/spec/model/tt/nukiva_model.spice

$(MODEL_CARD): model layout
	signoff sim $(CONFIG) model --corner tt --out build/records/model

model-montecarlo: $(MODEL_CARD)
	signoff sim benches/records.toml spread --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/records/spread
	$(PYTHON) -m nukiva.model_records collect --runs build/records/spread/spec/spread --out doc/records/model_spread.csv
	$(PYTHON) -m nukiva.model_records montecarlo --card $(MODEL_CARD) --spread doc/records/model_spread.csv \
	    --draws $(DRAWS) --seed 1 --record doc/records/model_montecarlo.txt

model-linearity: $(MODEL_CARD)
	$(PYTHON) -m nukiva.model_records linearity --card $(MODEL_CARD) --record doc/records/model_linearity.txt

# Datasheet plots from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
