PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

TRIM_VVP = build/ldo_trim.vvp
TRIM_SOURCES = rtl/ldo_trim.sv benches/ldo_trim_cosim.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build trimdiv test signoff pytest clean

all: build
	$(SIGNOFF) sim signoff/ldo.toml startup load_step --corner tt --samples 0

build: $(TRIM_VVP) trimdiv

# ivlng cosimulates the first top-level module it finds, so name it
$(TRIM_VVP): $(TRIM_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ldo_trim_cosim -o $@ $(TRIM_SOURCES)

# the committed divider netlist must be what its generator writes
trimdiv:
	@mkdir -p build
	$(PYTHON) cells/gen_trimdiv.py build/ldo_trimdiv.spice
	cmp build/ldo_trimdiv.spice cells/ldo_trimdiv.spice

test: build signoff pytest

signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/signoff build/ldo_trim.vvp build/ldo_trimdiv.spice
