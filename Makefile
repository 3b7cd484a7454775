PYTHON ?= python3
CELLS := cml_latch cml_dff cml_dffand
SEQUENTIAL := cml_latch cml_dff cml_dffand
# kit cell measured beside the library's flip-flops
KIT_FLOP := sg13g2_dfrbp_1
CONFIG := signoff/knurl.toml
# nproc alone would honour the OMP_NUM_THREADS=1 that holds each ngspice run to one thread
WORKERS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: setup library gds lef extract dc characterise toggle kitflop liberty verilog datasheet views waveform loopgain convergence sizing sizing-point calibrate channel \
	check test symmetry signoff clean

library: setup gds lef extract dc characterise toggle kitflop liberty verilog datasheet

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gds:
	$(PYTHON) -m knurl.build $(CELLS)

lef: gds
	$(PYTHON) -m knurl.lef $(CELLS)

extract: gds
	signoff extract $(CONFIG) $(CELLS) $(KIT_FLOP)

dc: extract
	$(PYTHON) -m knurl.dcbench cml_latch
	$(PYTHON) -m knurl.dcbench cml_dff
	$(PYTHON) -m knurl.dcbench cml_dffand

characterise: extract
	@start=$$(date +%s); \
	$(PYTHON) -m knurl.characterise $(CELLS) --workers $(WORKERS) && \
	echo "characterisation of $(CELLS) took $$(( $$(date +%s) - start )) s on $(WORKERS) workers"

toggle: extract
	@start=$$(date +%s); \
	$(PYTHON) -m knurl.toggle $(SEQUENTIAL) --workers $(WORKERS) && \
	echo "toggle-rate search of $(SEQUENTIAL) took $$(( $$(date +%s) - start )) s on $(WORKERS) workers"

kitflop: extract
	@start=$$(date +%s); \
	$(PYTHON) -m knurl.kitflop --workers $(WORKERS) && \
	echo "toggle-rate search of $(KIT_FLOP) took $$(( $$(date +%s) - start )) s on $(WORKERS) workers"

liberty: characterise lef
	$(PYTHON) -m knurl.liberty $(CELLS)

verilog: liberty
	$(PYTHON) -m knurl.verilog $(CELLS)

datasheet: characterise toggle kitflop dc
	$(PYTHON) -m knurl.datasheet $(CELLS) $(KIT_FLOP)

# committed views are refreshed by hand only; CI never runs this, so that signoff's
# rebuilt check compares them with what CI has just built
views:
	mkdir -p lef lib verilog doc
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/; cp build/verilog/$$cell.v verilog/; done
	cp build/lib/*.lib lib/
	cp build/doc/datasheet.md doc/datasheet.md

waveform: extract
	$(PYTHON) -m knurl.driver

loopgain:
	$(PYTHON) -m knurl.loopgain cml_latch

# constraints of the built library again at a finer step and a longer running clock; outside CI
convergence: characterise
	$(PYTHON) -m knurl.convergence $(SEQUENTIAL) --workers $(WORKERS)

# the sizing search of the prescaler slice, its report and the sensitivity of its point; outside CI
sizing: extract
	@start=$$(date +%s); \
	$(PYTHON) -m knurl.sizing search --workers $(WORKERS) && \
	$(PYTHON) -m knurl.sizing report && \
	$(PYTHON) -m knurl.sizing sensitivity --workers $(WORKERS) && \
	echo "sizing search took $$(( $$(date +%s) - start )) s on $(WORKERS) workers"

sizing-point: extract
	$(PYTHON) -m knurl.sizing point --workers $(WORKERS) --pending signoff/pending

calibrate: extract
	$(PYTHON) -m knurl.sizing calibrate --workers $(WORKERS)

# channel capacitance per um from Magic; rewrites spec/channel.toml
channel:
	$(PYTHON) -m knurl.channel

test:
	$(PYTHON) -m pytest -q tests

symmetry: extract
	$(PYTHON) -m knurl.symmetry $(CELLS) --pending signoff/pending

signoff:
	signoff run $(CONFIG)

check: test symmetry sizing-point calibrate signoff

clean:
	rm -rf build
