precoder bench: driven by the input buffer at 25 Gb/s, encoder inputs as load, then pd
.include $ROOT/cells/inbuf.spice
.include $ROOT/cells/wires/inbuf.spice
.include $ROOT/cells/precoder.spice
.include $ROOT/cells/wires/precoder.spice

vddinbuf vddi 0 {vdd}
vdd vdd 0 {vdd}
vbench vddbench 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 0 1.4n 0 1.45n {vlogic})
vpdinbuf pdinbuf 0 0

* iref from PMOS mirrors on vdd
iref0 irefbench 0 100u
xpref irefbench irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpouti irefi irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpoutp irefout irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
viref irefout iref 0

* clock and data as in the inbuf bench, bits 1 0 0 1 1 1 0 1 0 0 0 0 1 1 0 1 1 0 0 1 0 1 1 1 0 0 1
vclock clockunit 0 pulse(0 1 100p 15p 15p 5p 40p)
vbits bitunit 0 pwl(0 0 80p 0 95p 1 120p 1 135p 0 200p 0 215p 1 320p 1 335p 0 360p 0 375p 1 400p 1 415p 0
+ 560p 0 575p 1 640p 1 655p 0 680p 0 695p 1 760p 1 775p 0 840p 0 855p 1 880p 1 895p 0 920p 0 935p 1
+ 1040p 1 1055p 0 1120p 0 1135p 1)
bclkp clksrcp 0 v = vdd - 0.45 + 0.3 * v(clockunit)
bclkn clksrcn 0 v = vdd - 0.15 - 0.3 * v(clockunit)
bdatp datsrcp 0 v = vdd - 0.45 + 0.3 * v(bitunit)
bdatn datsrcn 0 v = vdd - 0.15 - 0.3 * v(bitunit)
rclkp clksrcp clkinp 50
rclkn clksrcn clkinn 50
rdatp datsrcp dinp 50
rdatn datsrcn dinn 50

xinbuf dinp dinn clkinp clkinn dp dn clkp clkn pdinbuf irefi vddi vss inbuf
xdut dp dn clkp clkn yp yn pd iref vdd vss precoder

* encoder stand-in: its gate on the clock, latch A and a follower on y, and the wire
cclkp clkp 0 25f
cclkn clkn 0 25f
cyp yp 0 30f
cyn yn 0 30f

* A balanced operating point leaves the flip-flop metastable for up to 270 ps at 100 C,
* so the starting state is set.
.ic v(yp)=2.4 v(yn)=2.1

.save v(yp) v(yn) v(clkinp) v(clkinn) v(dp) v(dn) i(vdd) i(viref)
.control
tran 0.2p 8n
let clockin = v(clkinp) - v(clkinn)
let y = v(yp) - v(yn)
let idd = -i(vdd)

* clock to y after the gated edge of bit 14
meas tran edge when clockin=0 rise=15
meas tran ychange when y=0 cross=1 td=edge
let clock_to_y_ps = (ychange - edge) * 1e12

* levels, supply and power-down
meas tran yp_high max v(yp) from=0.3n to=1.2n
meas tran yp_low min v(yp) from=0.3n to=1.2n
let y_swing_mv = (yp_high - yp_low) * 1e3
meas tran idd_running avg idd from=0.3n to=1.2n
meas tran iref_running avg i(viref) from=0.3n to=1.2n
meas tran idd_down avg idd from=7.5n to=8n
meas tran iref_down avg i(viref) from=7.5n to=8n
let idd_ma = idd_running * 1e3
let iref_ua = iref_running * 1e6
let idd_pd_ua = idd_down * 1e6
let iref_pd_ua = iref_down * 1e6
print clock_to_y_ps y_swing_mv idd_ma iref_ua idd_pd_ua iref_pd_ua
* y toggles once for each of the 13 zeros between 0.1 ns and pd at 1.4 ns
linearize v(yp) v(yn)
let high = (v(yp) - v(yn)) gt 0
let first = floor(0.1e-9 / 0.2e-12)
let last = floor(1.4e-9 / 0.2e-12)
let changes = abs(high[first + 1,last] - high[first,last - 1])
let toggles = mean(changes) * length(changes)
let zeros = 13
print toggles zeros
quit
.endc
.end
