PYTHON ?= python3
CORNERS := tt ss_cold ff_hot
TABLES := $(foreach corner,$(CORNERS),build/gmid/$(corner)/sg13_lv_nmos.csv build/gmid/$(corner)/sg13_lv_pmos.csv)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSINGS := ss_hot ff_cold ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := osc replica loop trim

export PDK := ihp-sg13g2

.PHONY: all tables sizing sizing-check layout model meters layout-picture test typical currents signoff check crossings tuning-curves datasheet-plots clean

all: sizing layout model meters

tables: $(TABLES)

build/gmid/%/sg13_lv_nmos.csv build/gmid/%/sg13_lv_pmos.csv: averingtune/gmid.py
	$(PYTHON) -m averingtune.gmid --corner $*

sizing: build/sizing.txt

build/sizing.txt: $(TABLES) averingtune/sizing.py averingtune/gmid.py
	$(PYTHON) -m averingtune.sizing

sizing-check: $(TABLES)
	$(PYTHON) -m averingtune.sizing --check

layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.py
	$(PYTHON) layout/vco_core.py

model: build/vco.osdi

build/vco.osdi: veriloga/vco.va
	mkdir -p build
	openvaf veriloga/vco.va -o build/vco.osdi

# the vco of cells/vco.spice with a meter on each block's supply, for the currents bench
meters: build/currents/vco_metered.spice

build/currents/vco_metered.spice: cells/vco.spice cells/vco_core.spice cells/coarse_dac.spice cells/fine_tune.spice cells/out_buffer.spice averingtune/meters.py averingtune/ngspice.py
	$(PYTHON) -m averingtune.meters $@

# the committed picture is remade only on request, so a clean clone never rewrites it
layout-picture: build/layout/vco_core.gds layout/picture.py
	$(PYTHON) layout/picture.py

test:
	$(PYTHON) -m pytest -q tests

# the osc bench simulates the core extracted from its GDS, and signoff loads the
# compiled model named in [spice] osdi of signoff/vco.toml into every run
typical: build/layout/vco_core.gds build/vco.osdi
	signoff sim signoff/vco.toml osc --corner tt

# supply current of each block at the typical corner, at the code set in benches/currents.sp
currents: build/layout/vco_core.gds build/vco.osdi build/currents/vco_metered.spice
	signoff sim signoff/vco.toml currents --corner tt

signoff: all
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: all test sizing-check signoff

# once, outside CI; the figures go into doc/crossings.rst
crossings: all
	@set -e; for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/vco.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner; \
	  done; \
	  signoff sim crossings/vco_core.toml core --corner $$corner --out build/crossings/core.$$corner; \
	done

# by hand, outside check and CI
# RUN can also list several folders, such as one signoff sim folder a bench
RUN ?= build/signoff/vco

datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN)

# the model at 32 codes and five controls at every corner of a model bench run
tuning-curves: model
	$(PYTHON) doc/tuning_curves.py $(RUN)

clean:
	rm -rf build
