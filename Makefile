# Sugrix build, simulation and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all logic layout pictures packages sizing sim blocks crossed rates mismatch-slow-hot test clean

all: logic layout

logic: build/bias_cal.spice build/bias_cal_xspice.spice

build/bias_cal.spice: rtl/bias_cal.sv rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/bias_cal.yosys.log
	$(PYTHON) rtl/spice_netlist.py build/bias_cal.json $@

# the same netlist as XSPICE gates with the kit's typical delays, for the wake-up bench
build/bias_cal_xspice.spice: build/bias_cal.spice rtl/xspice_netlist.py
	$(PYTHON) rtl/xspice_netlist.py build/bias_cal.json $@

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk

layout: build/layout/precoder.gds build/layout/encoder.gds

build/layout/precoder.gds build/layout/encoder.gds &: layout/core.py cells/precoder.spice cells/encoder.spice cells/wires/precoder.spice cells/wires/encoder.spice | packages
	$(PYTHON) layout/core.py --out build/layout

pictures: layout
	for block in precoder encoder; do klayout -zz -r layout/picture.py -rd gds=build/layout/$$block.gds -rd png=doc/layout_$$block.png || exit 1; done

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

# the channel, headroom and wake-up benches at the crossings of the specification's ranges,
# outside CI (make -j4 crossed runs four at a time). The wake-up runs 420 mV at both crossings
# with slow passives, where Rbt lifts the lowest level that calibration reaches, and 420 and
# 900 mV at both crossings with fast passives, where the top of the range needs the most current.
CROSSINGS := fast_hot_low fast_devices_slow_passives slow_devices_fast_passives slow_cold_high
CROSSED_WAKEUP := fast_hot_low-420 fast_hot_low-900 fast_devices_slow_passives-420 \
	slow_devices_fast_passives-420 slow_devices_fast_passives-900 slow_cold_high-420
CROSSED := $(foreach corner,$(CROSSINGS),build/crossed/channel-$(corner).txt build/crossed/headroom-$(corner).txt) \
	$(foreach run,$(CROSSED_WAKEUP),build/crossed/wakeup-$(run).txt)

crossed: $(CROSSED)
	grep -H -E "^(errors|eye_|swing_vpp|middle_|modcode|vce_|# vce|cal_)" $(CROSSED)

build/crossed/channel-%.txt: logic packages
	mkdir -p build/crossed
	$(PYTHON) benches/channel.py --corner $* > $@.part 2>&1 && mv $@.part $@

build/crossed/headroom-%.txt: logic packages
	mkdir -p build/crossed
	$(PYTHON) benches/headroom.py --corner $* > $@.part 2>&1 && mv $@.part $@

build/crossed/wakeup-%.txt: logic packages
	mkdir -p build/crossed
	run=$*; $(PYTHON) benches/wakeup.py --corner $${run%-*} --target $${run##*-} --folder build/crossed/wakeup-$* > $@.part 2>&1 && mv $@.part $@

# the channel at 20 to 30 Gb/s at typical and slow_hot, outside CI (make -j2 rates runs two at a time)
RATES := $(foreach corner,typical slow_hot,$(foreach gbps,20 22 24 26 28 30,build/rates/channel-$(corner)-$(gbps).txt))

rates: $(RATES)
	grep -H -E "^(errors|bits|eye_|swing_vpp|modcode)" $(RATES)

build/rates/channel-%.txt: logic packages
	mkdir -p build/rates
	run=$*; $(PYTHON) benches/channel.py --corner $${run%-*} --gbps $${run##*-} --folder build/rates/channel-$* > $@.part 2>&1 && mv $@.part $@

# 30 mismatch samples of the wake-up bench at slow_hot, 420 and 900 mV, judged at 3 sigma (hours of CPU)
mismatch-slow-hot: logic packages
	$(PYTHON) benches/mismatch.py --corner slow_hot --samples 30 --jobs $(JOBS)

JOBS ?= 4

test: logic layout packages
	$(PYTHON) -m pytest -q
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
