PYTHON ?= python3
CONFIG := signoff/channel.toml

.PHONY: tables test signoff gain check clean opstart

tables:
	$(PYTHON) -m kinetic_lead.gmid --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

gain:
	signoff sim $(CONFIG) gain --corner typical

signoff:
	signoff run $(CONFIG)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# operating-point starts of the .op, .ac and .noise benches; run again after
# any change to a netlist in spice/ or to the channel's bench files
opstart:
	$(PYTHON) -m kinetic_lead.opstart
