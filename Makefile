# Sugrix build, simulation and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all logic packages sizing sim blocks crossed mismatch-slow-hot test clean

all: logic

logic: build/bias_cal.spice

build/bias_cal.spice: rtl/bias_cal.sv rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/bias_cal.yosys.log
	$(PYTHON) rtl/spice_netlist.py build/bias_cal.json $@

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

sizing:
	$(PYTHON) sizing/npn13g2.py --corner $(CORNER)
	$(PYTHON) sizing/mos_gmid.py --corner $(CORNER)

sim: logic packages
	mkdir -p build
	$(PYTHON) benches/channel.py --corner $(CORNER) --plot build/eye_$(CORNER).png
	@echo "eye plot: build/eye_$(CORNER).png"

blocks:
	$(PYTHON) benches/blocks/coding_stimulus.py
	for deck in benches/blocks/*.sp; do $(PYTHON) -m sugrix.spice $$deck --corner $(CORNER) > /dev/null || exit 1; echo "$$deck passed at $(CORNER)"; done

# the channel and headroom benches at the crossings of the specification's ranges, outside CI
# (make -j4 crossed runs four at a time)
CROSSINGS := fast_hot_low fast_devices_slow_passives slow_devices_fast_passives slow_cold_high
CROSSED := $(foreach corner,$(CROSSINGS),build/crossed/channel-$(corner).txt build/crossed/headroom-$(corner).txt)

crossed: $(CROSSED)
	grep -H -E "^(errors|eye_|swing_vpp|middle_|modcode|vce_|# vce)" $(CROSSED)

build/crossed/channel-%.txt: logic packages
	mkdir -p build/crossed
	$(PYTHON) benches/channel.py --corner $* > $@.part 2>&1 && mv $@.part $@

build/crossed/headroom-%.txt: logic packages
	mkdir -p build/crossed
	$(PYTHON) benches/headroom.py --corner $* > $@.part 2>&1 && mv $@.part $@

# 30 mismatch samples of the wake-up bench at slow_hot, 420 and 900 mV, judged at 3 sigma (hours of CPU)
mismatch-slow-hot: logic packages
	$(PYTHON) benches/mismatch.py --corner slow_hot --samples 30 --jobs $(JOBS)

JOBS ?= 4

test: logic packages
	$(PYTHON) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
