comparator bench: decisions at +/-1 mV, decision time, offset from a slow ramp, power-down current
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/wires/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param level=0.66
.param clkhalf=5n

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vlogic}
Vcc vcc 0 {vcc}

* iref from a PMOS mirror on vdd
Vmirror mirror 0 {vdd}
Ireference gate 0 100u
Xpdiode gate gate mirror mirror sg13_hv_pmos w=20u l=1u
Xpout iref gate mirror mirror sg13_hv_pmos w=20u l=1u

* sense and ref through 50 ohm
* The sense input sits 5 mV low and steps to +1, -1, -10, +10 and -10 mV for one cycle
* each. It then ramps from -10 mV to +10 mV over 40 cycles, 0.5 mV per decision. Decision
* time is taken at the 10 mV steps because a mismatch sample may not flip at 1 mV.
Bsensesrc sensesrc 0 v = v(vcc) - level + v(delta)
Vdelta delta 0 pwl(0 -5m 100.2n -5m 100.3n 1m 110.2n 1m 110.3n -1m 120.2n -1m 120.3n -10m 130.2n -10m 130.3n 10m
+ 140.2n 10m 140.3n -10m 160n -10m 560n 10m 700n 10m)
Rsense sensesrc sense 50
Vrefsrc refsrc 0 {vcc - level}
Rref refsrc ref 50

* 100 MHz calibration clock through 100 ohm
Vclk clksrc 0 pulse(0 {vlogic} 0 100p 100p {clkhalf - 100p} {2*clkhalf})
Rclk clksrc clk 100
Vpd pdsrc 0 pwl(0 0 570n 0 570.1n {vlogic})
Rpd pdsrc pd 100

Xdut sense ref clk cmp pd iref vlogic vdd 0 comparator
Xload cmpb cmp vlogic 0 sg13g2_inv_1

.save v(clk) v(cmp) v(vlogic) v(sensesrc) v(sense) v(refsrc) v(ref) vdd#branch vlogic#branch vmirror#branch
.tran 20p 670n

.control
run
let half = mean(v(vlogic)) / 2

* decisions at +1 mV and -1 mV
meas tran level_plus1 find v(cmp) at=109.5n
meas tran level_minus1 find v(cmp) at=119.5n
let decision_plus1 = 0
let decision_minus1 = 0
if level_plus1 > half
  let decision_plus1 = 1
end
if level_minus1 > half
  let decision_minus1 = 1
end
meas tran rise_delay trig v(clk) val=half fall=1 td=134n targ v(cmp) val=half rise=1 td=134n
meas tran fall_delay trig v(clk) val=half fall=1 td=144n targ v(cmp) val=half fall=1 td=144n
let decision_rise_ps = rise_delay * 1e12
let decision_fall_ps = fall_delay * 1e12
print decision_plus1 decision_minus1 decision_rise_ps decision_fall_ps

* offset from the ramp, one decision every 0.5 mV
let flips = 0
let offset_mv = 99
let previous = 0
let k = 16
while k <= 55
  let sample = k * 10n + 9.5n
  meas tran level find v(cmp) at=$&sample
  let bit = 0
  if level > half
    let bit = 1
  end
  let change = bit - previous
  let flips = flips + abs(change)
  if change > 0.5
    let offset_mv = -10 + 20 * (k * 10 + 5.05 - 160) / 400 - 0.25
  end
  let previous = bit
  let k = k + 1
end
print flips offset_mv

* active and power-down currents
let divider = (v(sensesrc) - v(sense) + v(refsrc) - v(ref)) / 50
meas tran vdd_active avg vdd#branch from=60n to=100n
meas tran vlogic_active avg vlogic#branch from=60n to=100n
meas tran mirror_active avg vmirror#branch from=60n to=100n
meas tran divider_active avg divider from=60n to=100n
meas tran vdd_off avg vdd#branch from=630n to=670n
meas tran vlogic_off avg vlogic#branch from=630n to=670n
meas tran mirror_off avg vmirror#branch from=630n to=670n
meas tran divider_off avg divider from=630n to=670n
let active_vdd_ua = -vdd_active * 1e6
let active_vlogic_ua = -vlogic_active * 1e6
let active_iref_ua = -mirror_active * 1e6 - 100
let active_divider_ua = divider_active * 1e6
let active_ua = active_vdd_ua + active_vlogic_ua + active_iref_ua + active_divider_ua
let powerdown_vdd_ua = -vdd_off * 1e6
let powerdown_vlogic_ua = -vlogic_off * 1e6
let powerdown_iref_ua = -mirror_off * 1e6 - 100
let powerdown_divider_ua = divider_off * 1e6
let powerdown_ua = powerdown_vdd_ua + powerdown_vlogic_ua + powerdown_iref_ua + powerdown_divider_ua
print active_vdd_ua active_vlogic_ua active_iref_ua active_divider_ua active_ua
print powerdown_vdd_ua powerdown_vlogic_ua powerdown_iref_ua powerdown_divider_ua powerdown_ua
quit
.endc
.end
