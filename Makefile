# Nukiva build, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/nukiva.toml
BENCH ?= gain
CORNER ?= tt
JOBS ?= 4

.PHONY: all sizer ota-sizes decoder bench test signoff crossings clean

all: sizer decoder

# gm/ID tables of the kit devices
sizer:
	$(PYTHON) -m nukiva.sizer build --out build/sizer

ota-sizes: sizer
	$(PYTHON) -m nukiva.sizer ota --tables build/sizer

# Gate netlist of the trim decoder
decoder:
	$(PYTHON) scripts/synth_decoder.py --spice spice/trim_decoder.spice --verilog build/decoder/trim_decoder_gates.v

# One bench at one corner, e.g. make bench BENCH=stability CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: sizer
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Block benches at the corner crossings, outside CI
crossings:
	$(PYTHON) scripts/crossings.py -j $(JOBS)

clean:
	rm -rf build
