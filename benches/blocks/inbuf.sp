inbuf bench: 25 Gb/s data and 25 GHz clock through 50 ohm, then clock stopped, then pd
.include $ROOT/cells/inbuf.spice
.include $ROOT/cells/wires/inbuf.spice

vdd vdd 0 {vdd}
vbench vddbench 0 {vdd}
vss vss 0 0
.csparam supply = {vdd}
vpd pd 0 pwl(0 0 2.2n 0 2.25n {vlogic})

* iref from a PMOS mirror on vdd
iref0 irefbench 0 100u
xpref irefbench irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpout irefout irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
viref irefout iref 0

* unit waveforms, clock stops low after 30 cycles
* Data changes at the clock's falling crossings (127.5 ps + k x 40 ps).
vclock clockunit 0 pulse(0 1 100p 15p 15p 5p 40p 30)
vbits bitunit 0 pwl(0 0 80p 0 95p 1 120p 1 135p 0 200p 0 215p 1 320p 1 335p 0 360p 0 375p 1 400p 1 415p 0
+ 560p 0 575p 1 640p 1 655p 0 680p 0 695p 1 760p 1 775p 0 840p 0 855p 1 880p 1 895p 0 920p 0 935p 1
+ 1040p 1 1055p 0 1120p 0 1135p 1)

* sources, 600 mVppd open circuit, 50 ohm a side
bclkp clksrcp 0 v = vdd - 0.45 + 0.3 * v(clockunit)
bclkn clksrcn 0 v = vdd - 0.15 - 0.3 * v(clockunit)
bdatp datsrcp 0 v = vdd - 0.45 + 0.3 * v(bitunit)
bdatn datsrcn 0 v = vdd - 0.15 - 0.3 * v(bitunit)
rclkp clksrcp clkinp 50
rclkn clksrcn clkinn 50
rdatp datsrcp dinp 50
rdatn datsrcn dinn 50

* pads
cpadcp clkinp 0 30f
cpadcn clkinn 0 30f
cpaddp dinp 0 30f
cpaddn dinn 0 30f

xdut dinp dinn clkinp clkinn dp dn clkp clkn pd iref vdd vss inbuf

* next-stage stand-ins: precoder gate inputs on dp/dn, three follower pairs and wire on the clock
cdp dp 0 15f
cdn dn 0 15f
cclkp clkp 0 40f
cclkn clkn 0 40f

.save v(dp) v(dn) v(clkp) v(clkn) v(clkinp) v(clkinn) i(vdd) i(viref)
.control
tran 0.2p 10n
let clockin = v(clkinp) - v(clkinn)
let clockout = v(clkp) - v(clkn)
let data = v(dp) - v(dn)
let idd = -i(vdd)
meas tran iref_running avg i(viref) from=0.4n to=1.2n
let iref_ua = iref_running * 1e6

* clock buffer delay
meas tran clock_rise_ps trig clockin val=0 rise=10 targ clockout val=0 rise=10
meas tran clock_fall_ps trig clockin val=0 fall=10 targ clockout val=0 fall=10

* data out of the latch after the clock's falling crossing
meas tran fall12 when clockin=0 fall=12
meas tran fall14 when clockin=0 fall=14
meas tran datarise when data=0 rise=4
meas tran datafall when data=0 fall=4
let data_rise_ps = (datarise - fall12) * 1e12
let data_fall_ps = (datafall - fall14) * 1e12
let clock_rise_ps = clock_rise_ps * 1e12
let clock_fall_ps = clock_fall_ps * 1e12

* levels while running
meas tran clkp_high max v(clkp) from=0.6n to=1.1n
meas tran clkp_low min v(clkp) from=0.6n to=1.1n
meas tran dp_high find v(dp) at=300p
meas tran dp_low find v(dp) at=520p
let clock_swing_mv = (clkp_high - clkp_low) * 1e3
let data_swing_mv = (dp_high - dp_low) * 1e3
let data_high_mv = (supply - dp_high) * 1e3
meas tran idd_running avg idd from=0.4n to=1.2n
let idd_ma = idd_running * 1e3

* clock stopped, then power-down
meas tran idd_stopped avg idd from=1.8n to=2.1n
meas tran idd_down avg idd from=9.5n to=10n
meas tran iref_down avg i(viref) from=9.5n to=10n
let idd_stopped_ma = idd_stopped * 1e3
let idd_pd_ua = idd_down * 1e6
let iref_pd_ua = iref_down * 1e6

print iref_ua clock_rise_ps clock_fall_ps data_fall_ps data_rise_ps clock_swing_mv data_swing_mv data_high_mv idd_ma idd_stopped_ma idd_pd_ua iref_pd_ua
quit
.endc
.end
