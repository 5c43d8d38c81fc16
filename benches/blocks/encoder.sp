encoder bench: CML clock and precoded data through 50 ohm, predriver input as load, then pd
.include $ROOT/cells/encoder.spice
.include $ROOT/cells/wires/encoder.spice

vdd vdd 0 {vdd}
vbench vddbench 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 0 1.6n 0 1.65n {vlogic})

* iref from a PMOS mirror on vdd
iref0 irefbench 0 100u
xpref irefbench irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpout irefout irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
viref irefout iref 0

* clock rising through its midpoint at 107.5 ps + k x 40 ps
* y(k) changes 20 ps after rising crossing k, as the precoder launches it, and s(k) is
* y(k) + y(k-1) - 1 centred near rising crossing k plus the measured lag.
vclock clockunit 0 pulse(0 1 100p 15p 15p 5p 40p)
vyunit yunit 0 pwl(
+ 0p 0 160p 0 175p 1 240p 1 255p 0 360p 0 375p 1 400p 1
+ 415p 0 440p 0 455p 1 560p 1 575p 0 600p 0 615p 1 640p 1
+ 655p 0 720p 0 735p 1 760p 1 775p 0 840p 0 855p 1 920p 1
+ 935p 0 960p 0 975p 1 1000p 1 1015p 0 1040p 0 1055p 1 1120p 1
+ 1135p 0 1280p 0 1295p 1 1400p 1 1415p 0 1440p 0 1455p 1 1480p 1
+ 1495p 0)
vexpected expected 0 pwl(
+ 0p 0 167.45p 0 167.55p 1 207.45p 1 207.55p 0 247.45p 0 247.55p -1 327.45p -1
+ 327.55p 0 447.45p 0 447.55p 1 527.45p 1 527.55p 0 647.45p 0 647.55p -1 687.45p -1
+ 687.55p 0 767.45p 0 767.55p -1 807.45p -1 807.55p 0 847.45p 0 847.55p 1 887.45p 1
+ 887.55p 0 1047.45p 0 1047.55p 1 1087.45p 1 1087.55p 0 1127.45p 0 1127.55p -1 1247.45p -1
+ 1247.55p 0 1287.45p 0 1287.55p 1 1367.45p 1 1367.55p 0)
rexpected expected 0 1meg
.csparam first = 107.5e-12
.csparam interval = 40e-12
.csparam lead = 2
.csparam bits = 33

* CML levels, vdd and vdd - 0.3 V, through 50 ohm
bclkp clksrcp 0 v = vdd - 0.3 + 0.3 * v(clockunit)
bclkn clksrcn 0 v = vdd - 0.3 * v(clockunit)
byp ysrcp 0 v = vdd - 0.3 + 0.3 * v(yunit)
byn ysrcn 0 v = vdd - 0.3 * v(yunit)
rclkp clksrcp clkp 50
rclkn clksrcn clkn 50
ryp ysrcp yp 50
ryn ysrcn yn 50

xdut yp yn clkp clkn sp sn pd iref vdd vss encoder

* predriver input stand-in
cloadp sp 0 30f
cloadn sn 0 30f

.save v(sp) v(sn) v(clkp) v(clkn) v(expected) v(xdut.shiftyp) v(xdut.shiftyn) v(xdut.shiftdp) v(xdut.shiftdn)
+ i(vdd) i(viref)
.control
let step = 0.2e-12
tran $&step 8n
let clock = v(clkp) - v(clkn)
let adder1 = v(xdut.shiftyp) - v(xdut.shiftyn)
let adder2 = v(xdut.shiftdp) - v(xdut.shiftdn)
let idd = -i(vdd)

* clock to the latch B adder input on rising crossing 9, where y and latch B both change
let window = first + 8 * interval + 5e-12
meas tran clockedge when clock=0 rise=9
meas tran in1 when adder1=0 cross=1 td=$&window
meas tran in2 when adder2=0 cross=1 td=$&window
let delay_yd_ps = (in2 - clockedge) * 1e12

* supply, running and in pd
meas tran idd_running avg idd from=0.3n to=1.5n
meas tran iref_running avg i(viref) from=0.3n to=1.5n
meas tran idd_down avg idd from=7.5n to=8n
meas tran iref_down avg i(viref) from=7.5n to=8n
let idd_ma = idd_running * 1e3
let iref_ua = iref_running * 1e6
let idd_pd_ua = idd_down * 1e6
let iref_pd_ua = iref_down * 1e6

let lag = (in1 - clockedge) + 25e-12
if in2 gt in1
  let lag = (in2 - clockedge) + 25e-12
end
let lag_ps = lag * 1e12
print delay_yd_ps lag_ps idd_ma iref_ua idd_pd_ua iref_pd_ua

* linearize opens a plot of its own, so the lag crosses over as a variable
set lagvalue = "$&lag"
linearize v(sp) v(sn) v(expected)
let lag = $lagvalue
let s = v(sp) - v(sn)
let e = v(expected)

* levels by expected symbol, and errors against a slicer halfway between them
let k = lead
let upper_sum = 0
let upper_count = 0
let upper_min = 1
let middle_sum = 0
let middle_count = 0
let middle_min = 1
let middle_max = -1
let lower_sum = 0
let lower_count = 0
let lower_max = -1
while k < lead + bits
  let sample = floor((first + k * interval + lag) / step + 0.5)
  let centre = floor((first + k * interval) / step + 0.5)
  let value = s[sample]
  let symbol = e[centre]
  if symbol gt 0.5
    let upper_sum = upper_sum + value
    let upper_count = upper_count + 1
    if value lt upper_min
      let upper_min = value
    end
  end
  if abs(symbol) lt 0.5
    let middle_sum = middle_sum + value
    let middle_count = middle_count + 1
    if value lt middle_min
      let middle_min = value
    end
    if value gt middle_max
      let middle_max = value
    end
  end
  if symbol lt -0.5
    let lower_sum = lower_sum + value
    let lower_count = lower_count + 1
    if value gt lower_max
      let lower_max = value
    end
  end
  let k = k + 1
end
let upper_mv = upper_sum / upper_count * 1e3
let middle_mv = middle_sum / middle_count * 1e3
let lower_mv = lower_sum / lower_count * 1e3
let threshold = (upper_mv - lower_mv) / 4e3

let k = lead
let errors = 0
while k < lead + bits
  let sample = floor((first + k * interval + lag) / step + 0.5)
  let centre = floor((first + k * interval) / step + 0.5)
  let value = s[sample]
  let symbol = e[centre]
  let decision = (value gt threshold) - (value lt -threshold)
  let errors = errors + (abs(decision - symbol) gt 0.5)
  let k = k + 1
end
let compared = bits
let spacing_upper_mv = upper_mv - middle_mv
let spacing_lower_mv = middle_mv - lower_mv
let opening_upper_mv = (upper_min - middle_max) * 1e3
let opening_lower_mv = (middle_min - lower_max) * 1e3
print upper_mv middle_mv lower_mv spacing_upper_mv spacing_lower_mv opening_upper_mv opening_lower_mv errors compared
quit
.endc
.end
