PYTHON ?= python3
NGSPICE ?= ngspice
CONFIG = signoff/curlo.toml
CORNER ?= typ

MASH_RTL = rtl/mash111_cosim.sv rtl/mash111.sv
MASH_LIB = build/mash/mash111_cosim.so
TABLES = build/tables/nmos.csv build/tables/pmos.csv
BENCHES = cp_dc cp_loop vco_push vco_ref_loop vco_ref_start reg_loop startup div_cosim bias_pins model_noise vco_noise
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# the kit's PCell library writes fixed-name files into the temp folder, so
# runs side by side (the faults' builds) each get a folder of their own
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(1) $(KLAYOUT) -zz -r layout/core.py; \
	status=$$?; rm -rf $$tmp; exit $$status
DRAWN = cp_bias pfd cp lpf
# the filter is extracted in the bias's configuration, whose bench loads it
EXTRACT_lpf = cp_bias
GDS = $(DRAWN:%=build/gds/%.gds)
EXTRACTED = $(DRAWN:%=build/gds/%.pex.spice)
FLOW_GDS = build/mash_flow/flow/results/ihp-sg13g2/mash111/base/6_final.gds
FLOW_SOURCES = rtl/mash111.sv benches/mash_flow.py flow/fill.py $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.json)

.PHONY: setup all tables mash layout extracted picture flow flow-picture datasheet datasheet-plots loop test pytest signoff mash-tb clean $(BENCHES)

all: setup tables mash layout extracted

# tools and packages that the build and the benches use; apt only where a tool is missing
PACKAGES = numpy scipy control matplotlib pytest
setup:
	@if ! command -v iverilog >/dev/null || ! command -v verilator >/dev/null || ! command -v g++ >/dev/null; then \
		apt-get update -qq && apt-get install -y -qq iverilog verilator g++; \
	fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

tables: $(TABLES)

$(TABLES): sizing/gmid.py
	$(PYTHON) sizing/gmid.py

mash: $(MASH_LIB)

# vlnggen names its library after the first .v argument and leaves it as a
# bare .so for .sv sources, so it is renamed
$(MASH_LIB): $(MASH_RTL)
	rm -rf build/mash
	mkdir -p build/mash
	cd build/mash && $(NGSPICE) -- vlnggen --top-module mash111_cosim \
		$(addprefix ../../,$(MASH_RTL))
	mv build/mash/.so $@

layout: $(GDS)

build/gds/%.gds: layout/core.py cells/%.sp
	$(call KLAYOUT_RUN,CELLS=$*)

# magic's netlist with each device's fingers joined, so the loop keeps the schematic's device count
extracted: $(EXTRACTED)

build/gds/%.pex.spice: build/gds/%.gds
	signoff extract signoff/$(or $(EXTRACT_$*),$*).toml $*
	MERGE=build/extracted/$*.spice:$@ $(PYTHON) layout/core.py

picture: doc/layout_core.png

doc/layout_core.png: layout/core.py $(GDS)
	$(call KLAYOUT_RUN,PICTURE=$@)

# the kit's openroad flow on the modulator, in build/mash_flow
flow:
	$(PYTHON) benches/mash_flow.py

$(FLOW_GDS): $(FLOW_SOURCES)
	$(PYTHON) benches/mash_flow.py

flow-picture: doc/mash_flow.png

doc/mash_flow.png: flow/picture.py $(FLOW_GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -rd gds=$(FLOW_GDS) -rd png=$@ -r flow/picture.py

# from the run folders of a signoff run, by default the last whole run
RUNS ?= build/signoff/curlo
datasheet-plots: setup
	$(PYTHON) model/plots.py --runs $(RUNS) --corner $(CORNER)

# the characteristics table of doc/datasheet.md from a whole run's folders, then
# the plots; RUN names that run in the line under the table
DATASHEET_RUNS ?= build/signoff/curlo build/signoff/cp build/signoff/cp_bias build/signoff/pfd
datasheet: setup
	$(PYTHON) model/datasheet.py --run "$(RUN)" $(DATASHEET_RUNS)
	$(MAKE) datasheet-plots

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mash-tb: setup
	$(PYTHON) benches/mash.py

pytest: setup
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, the whole macro's first since it holds the longest benches; their logs
# are printed in that order once all have ended
signoff: all
	mkdir -p build/logs
	status=0; runs=""; \
	for config in signoff/curlo.toml $$(ls signoff/*.toml | grep -v -e '\.limits\.toml$$' -e '^signoff/curlo\.toml$$'); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
		wait $${run%%:*} || status=1; \
		cat build/logs/$${run#*:}.log; \
	done; \
	exit $$status

test: all pytest signoff

clean:
	rm -rf build
