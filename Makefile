PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/channel.toml
DRAWN := ota chopper trimdac

.PHONY: tables test layout signoff gain check clean opstart crossings ripple50

tables:
	$(PYTHON) -m kinetic_lead.gmid --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

# the drawn core: one gdstk script a block on the kit's PCells
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

gain:
	signoff sim $(CONFIG) gain --corner typical

# every configuration in signoff/: the drawn blocks alone, then the channel
signoff: layout
	@for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done
	signoff run $(CONFIG)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# operating-point starts of every bench; run again after any change to a
# netlist in spice/ or to the channel's bench files
opstart:
	$(PYTHON) -m kinetic_lead.opstart

# each block's shortest bench at the crossings of the ranges (outside CI)
crossings:
	$(PYTHON) -m kinetic_lead.crossings

# the ripple bench on 50 mismatch samples at typical (outside CI); the
# table by sample is in build/ripple50/spec/values.csv
ripple50:
	signoff sim $(CONFIG) ripple --corner typical --samples 50 --out build/ripple50
