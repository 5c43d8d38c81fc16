# Sugrix build, simulation and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all logic layout pictures sizing sim blocks test clean

all: logic layout

logic: build/bias_cal.spice

build/bias_cal.spice: rtl/bias_cal.sv rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/bias_cal.yosys.log
	$(PYTHON) rtl/spice_netlist.py build/bias_cal.json $@

layout: build/layout/precoder.gds build/layout/encoder.gds

build/layout/precoder.gds build/layout/encoder.gds &: layout/core.py cells/precoder.spice cells/encoder.spice cells/wires/precoder.spice cells/wires/encoder.spice
	$(PYTHON) layout/core.py --out build/layout

pictures: layout
	for block in precoder encoder; do klayout -zz -r layout/picture.py -rd gds=build/layout/$$block.gds -rd png=doc/layout_$$block.png || exit 1; done

sizing:
	$(PYTHON) sizing/npn13g2.py --corner $(CORNER)
	$(PYTHON) sizing/mos_gmid.py --corner $(CORNER)

sim:
	mkdir -p build
	$(PYTHON) benches/channel.py --corner $(CORNER) --plot build/eye_$(CORNER).png
	@echo "eye plot: build/eye_$(CORNER).png"

blocks:
	$(PYTHON) benches/blocks/coding_stimulus.py
	for deck in benches/blocks/*.sp; do $(PYTHON) -m sugrix.spice $$deck --corner $(CORNER) > /dev/null || exit 1; echo "$$deck passed at $(CORNER)"; done

test: logic layout
	$(PYTHON) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
