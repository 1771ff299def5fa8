PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/channel.toml
DRAWN := ota chopper trimdac

.PHONY: tables test layout signoff gain check clean opstart crossings ripple50 model_long plots results layout_plots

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

# the model's long records: response from 0.05 Hz to 1 kHz and servo settling
# at typical, slow and fast, recorded in runs/model_long.md and .json (outside CI)
model_long: layout
	rm -rf build/model_long
	signoff sim $(CONFIG) model_long --corner typical,slow,fast -j 3 --out build/model_long
	$(PYTHON) -m kinetic_lead.model_long build/model_long --out runs
	$(PYTHON) -m kinetic_lead.plots --model-long runs/model_long.json --out doc/img

# after a full run: copy its values and the open items it ran with into
# runs/ci/ and rebuild the README's results table, doc/results.rst and
# doc/open_items.rst; RUN names the run
results:
	@test -n "$(RUN)" || { echo 'make results: give RUN="CI run of commit ..."' >&2; exit 1; }
	for config in channel $(DRAWN); do cp build/signoff/$$config/spec/values.csv runs/ci/$${config}_values.csv || exit 1; done
	$(PYTHON) -m kinetic_lead.results --ripple-from build/signoff/channel
	echo "$(RUN)" > runs/ci/run.txt
	cp signoff/pending runs/ci/pending
	$(PYTHON) -m kinetic_lead.results

# the datasheet's pictures of the drawn blocks, from the GDS that make layout builds
layout_plots: layout
	$(PYTHON) -m kinetic_lead.plots --layout $(DRAWN:%=build/gds/%.gds) --out doc/img
