PYTHON ?= python3
NGSPICE ?= ngspice
CONFIG = signoff/curlo.toml
CORNER ?= typ

MASH_RTL = rtl/mash111_cosim.sv rtl/mash111.sv
MASH_LIB = build/mash/mash111_cosim.so
TABLES = build/tables/nmos.csv build/tables/pmos.csv
BENCHES = cp_dc cp_loop cp_pulse pfd vco_push reg_loop startup div_cosim

.PHONY: all tables mash loop test pytest signoff mash-tb clean $(BENCHES)

all: tables mash

tables: $(TABLES)

$(TABLES): model/gmid.py
	$(PYTHON) model/gmid.py

mash: $(MASH_LIB)

# vlnggen names its library after the first .v argument and leaves it as a
# bare .so for .sv sources, so it is renamed
$(MASH_LIB): $(MASH_RTL)
	rm -rf build/mash
	mkdir -p build/mash
	cd build/mash && $(NGSPICE) -- vlnggen --top-module mash111_cosim \
		$(addprefix ../../,$(MASH_RTL))
	mv build/mash/.so $@

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mash-tb:
	$(PYTHON) tb/mash_check.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

test: all pytest signoff

clean:
	rm -rf build
