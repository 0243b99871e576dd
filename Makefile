PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
KLAYOUT ?= klayout
OPENVAF ?= openvaf

TRIM_VVP = build/ldo_trim.vvp
MODEL_OSDI = build/ldo.osdi
TRIM_SOURCES = rtl/ldo_trim.sv benches/ldo_trim_cosim.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the kit's PCell library and technology load from here
KLAYOUT_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS_DIR = build/gds
PNG_CELL ?= ldo_loop
PNG ?= doc/plots/ldo_loop_layout.png

.PHONY: all build trimdiv layout layout-png test signoff pytest crossings logic-bench flow plots clean

all: build
	$(SIGNOFF) sim signoff/ldo.toml startup load_step --corner tt --samples 0

build: $(TRIM_VVP) $(MODEL_OSDI) trimdiv layout

# ivlng cosimulates the first top-level module it finds, so name it
$(TRIM_VVP): $(TRIM_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ldo_trim_cosim -o $@ $(TRIM_SOURCES)

$(MODEL_OSDI): model/ldo.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# the committed divider netlist must be what its generator writes
trimdiv:
	@mkdir -p build
	$(PYTHON) cells/gen_trimdiv.py build/ldo_trimdiv.spice
	cmp build/ldo_trimdiv.spice cells/ldo_trimdiv.spice

# the script writes every block's GDS beside the top cell's
layout: $(GDS_DIR)/ldo_loop.gds

$(GDS_DIR)/ldo_loop.gds: layout/ldo_loop.py
	@mkdir -p $(GDS_DIR)
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -rd out=$(GDS_DIR) -r layout/ldo_loop.py

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -rd gds=$(GDS_DIR)/$(PNG_CELL).gds -rd cell=$(PNG_CELL) \
		-rd png=$(PNG) -r layout/render_png.py

test: build signoff pytest

signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# outside CI, where the specification's ranges cross
CROSSING_BENCHES = window dc load_step startup recovery
CROSSING_CORNERS = ss_hot_low,sf_hot_low,fs_hot_low,ff_cold_high,ff_cold_low

crossings: build
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 4 --out build/crossings

# the trim logic through the stock OpenROAD flow, with the committed pin loads
flow:
	flow/run.sh build/flow

# datasheet plots, from waveforms that the benches write
plots: build
	$(SIGNOFF) sim signoff/ldo.toml load_step --corner tt,ss_cold,ff_hot,ff_hot_low --samples 0 -j 4 --out build/plots/load
	$(SIGNOFF) sim signoff/ldo.toml loop_gain --corner tt --samples 0 -j 5 --out build/plots/loop
	$(SIGNOFF) sim signoff/ldo.toml startup --corner tt --samples 0 --out build/plots/startup
	$(PYTHON) doc/plots/make_plots.py build/plots doc/plots

pytest:
	$(PYTHON) -m pytest -q tests

logic-bench:
	$(SIGNOFF) sim signoff/ldo.toml logic --corner tt --out build/logic

clean:
	rm -rf build/signoff build/flow build/ldo_trim.vvp $(MODEL_OSDI) build/ldo_trimdiv.spice $(GDS_DIR)
