PYTHON ?= python3
CELLS := cml_latch
CONFIG := signoff/knurl.toml
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: setup library gds lef extract dc check test symmetry signoff clean

library: setup gds lef extract dc

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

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

symmetry: extract
	$(PYTHON) -m knurl.symmetry $(CELLS) --pending signoff/pending

signoff:
	signoff run $(CONFIG)

check: test symmetry signoff

clean:
	rm -rf build
