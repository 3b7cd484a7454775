PYTHON ?= python3
CELLS := cml_latch
CONFIG := signoff/knurl.toml
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: library gds lef extract dc check test signoff clean

library: gds lef extract dc

gds:
	$(PYTHON) -m knurl.build $(CELLS)

lef: gds
	$(PYTHON) -m knurl.lef $(CELLS)
	mkdir -p lef
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/$$cell.lef; done

extract: gds
	signoff extract $(CONFIG) $(CELLS)

dc: extract
	$(PYTHON) -m knurl.dcbench cml_latch

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
