coding core bench: inbuf, precoder and encoder on PRBS7 at 25 Gb/s
* Run benches/blocks/coding_stimulus.py first. It writes the data source and the
* expected levels into build/stimulus.
.include $ROOT/cells/inbuf.spice
.include $ROOT/cells/wires/inbuf.spice
.include $ROOT/cells/precoder.spice
.include $ROOT/cells/wires/precoder.spice
.include $ROOT/cells/encoder.spice
.include $ROOT/cells/wires/encoder.spice
.include $ROOT/build/stimulus/coding_prbs7.inc

* supplies, one source a block for its current
vddinbuf vddi 0 {vdd}
vddprecoder vddp 0 {vdd}
vddencoder vdde 0 {vdd}
vbench vddbench 0 {vdd}
vss vss 0 0
vpd pd 0 0

* iref from PMOS mirrors on vdd
iref0 irefbench 0 100u
xpref irefbench irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpouti irefi irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpoutp irefp irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpoute irefe irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u

* clock and data, 600 mVppd open circuit through 50 ohm a side
vclock clockunit 0 pulse(0 1 100p 15p 15p 5p 40p)
bclkp clksrcp 0 v = vdd - 0.45 + 0.3 * v(clockunit)
bclkn clksrcn 0 v = vdd - 0.15 - 0.3 * v(clockunit)
bdatp datsrcp 0 v = vdd - 0.45 + 0.3 * v(bitunit)
bdatn datsrcn 0 v = vdd - 0.15 - 0.3 * v(bitunit)
rclkp clksrcp clkinp 50
rclkn clksrcn clkinn 50
rdatp datsrcp dinp 50
rdatn datsrcn dinn 50
cpadcp clkinp 0 30f
cpadcn clkinn 0 30f
cpaddp dinp 0 30f
cpaddn dinn 0 30f

xinbuf dinp dinn clkinp clkinn dp dn clkp clkn pd irefi vddi vss inbuf
xprecoder dp dn clkp clkn yp yn pd irefp vddp vss precoder
xencoder yp yn clkp clkn sp sn pd irefe vdde vss encoder

* predriver input stand-in
cloadp sp 0 30f
cloadn sn 0 30f

.save v(sp) v(sn) v(clkinp) v(clkinn) v(expected) v(xencoder.shiftyp) v(xencoder.shiftyn)
+ v(xencoder.shiftdp) v(xencoder.shiftdn) i(vddinbuf) i(vddprecoder) i(vddencoder)
.control
let step = 0.2e-12
tran $&step 6.2n
let clockin = v(clkinp) - v(clkinn)
let adder1 = v(xencoder.shiftyp) - v(xencoder.shiftyn)
let adder2 = v(xencoder.shiftdp) - v(xencoder.shiftdn)

* clock to adder inputs, on an edge where both inputs change
let rises = edge + 1
let window = first + edge * interval + 5e-12
meas tran clockedge when clockin=0 rise=$&rises
meas tran in1 when adder1=0 cross=1 td=$&window
meas tran in2 when adder2=0 cross=1 td=$&window
let delay_y_ps = (in1 - clockedge) * 1e12
let delay_yd_ps = (in2 - clockedge) * 1e12
let skew_ps = delay_yd_ps - delay_y_ps

* supply currents over the compared bits
let start = first + lead * interval
let stop = first + (lead + bits - 1) * interval
meas tran iinbuf avg i(vddinbuf) from=$&start to=$&stop
meas tran iprecoder avg i(vddprecoder) from=$&start to=$&stop
meas tran iencoder avg i(vddencoder) from=$&start to=$&stop
let idd_inbuf_ma = -iinbuf * 1e3
let idd_precoder_ma = -iprecoder * 1e3
let idd_encoder_ma = -iencoder * 1e3
let idd_ma = idd_inbuf_ma + idd_precoder_ma + idd_encoder_ma

* sample each bit 25 ps after the later adder input, near the middle of the symbol
let lag = (in1 - clockedge) + 25e-12
if in2 gt in1
  let lag = (in2 - clockedge) + 25e-12
end
let lag_ps = lag * 1e12
print delay_y_ps delay_yd_ps skew_ps lag_ps
print idd_inbuf_ma idd_precoder_ma idd_encoder_ma idd_ma
* linearize opens a plot of its own, so the lag crosses over as a variable
set lagvalue = "$&lag"
linearize v(sp) v(sn) v(expected)
let lag = $lagvalue
let s = v(sp) - v(sn)
let e = v(expected)

* levels by expected symbol, A for +1, M for 0 and B for -1
let k = lead
let a_sum = 0
let a_count = 0
let a_min = 1
let a_max = -1
let m_sum = 0
let m_count = 0
let m_min = 1
let m_max = -1
let b_sum = 0
let b_count = 0
let b_min = 1
let b_max = -1
while k < lead + bits
  let sample = floor((first + k * interval + lag) / step + 0.5)
  let centre = floor((first + k * interval) / step + 0.5)
  let value = s[sample]
  let symbol = e[centre]
  if symbol gt 0.5
    let a_sum = a_sum + value
    let a_count = a_count + 1
    let a_min = a_min - (value lt a_min) * (a_min - value)
    let a_max = a_max + (value gt a_max) * (value - a_max)
  end
  if abs(symbol) lt 0.5
    let m_sum = m_sum + value
    let m_count = m_count + 1
    let m_min = m_min - (value lt m_min) * (m_min - value)
    let m_max = m_max + (value gt m_max) * (value - m_max)
  end
  if symbol lt -0.5
    let b_sum = b_sum + value
    let b_count = b_count + 1
    let b_min = b_min - (value lt b_min) * (b_min - value)
    let b_max = b_max + (value gt b_max) * (value - b_max)
  end
  let k = k + 1
end
let a_mean = a_sum / a_count
let m_mean = m_sum / m_count
let b_mean = b_sum / b_count

* A precoder that started in the other state flips every symbol, so the
* decision counts errors against both polarities and keeps the smaller.
let threshold = abs(a_mean - b_mean) / 4
let k = lead
let errors_same = 0
let errors_flipped = 0
while k < lead + bits
  let sample = floor((first + k * interval + lag) / step + 0.5)
  let centre = floor((first + k * interval) / step + 0.5)
  let value = s[sample]
  let symbol = e[centre]
  let decision = (value gt threshold) - (value lt -threshold)
  let errors_same = errors_same + (abs(decision - symbol) gt 0.5)
  let errors_flipped = errors_flipped + (abs(decision + symbol) gt 0.5)
  let k = k + 1
end
let errors = errors_same
let polarity = 1
if errors_flipped lt errors_same
  let errors = errors_flipped
  let polarity = -1
end
let compared = bits

* physical levels, upper being the more positive outer level
let upper_mv = a_mean * 1e3
let lower_mv = b_mean * 1e3
let opening_upper_mv = (a_min - m_max) * 1e3
let opening_lower_mv = (m_min - b_max) * 1e3
if polarity lt 0
  let upper_mv = b_mean * 1e3
  let lower_mv = a_mean * 1e3
  let opening_upper_mv = (b_min - m_max) * 1e3
  let opening_lower_mv = (m_min - a_max) * 1e3
end
let middle_mv = m_mean * 1e3
let spacing_upper_mv = upper_mv - middle_mv
let spacing_lower_mv = middle_mv - lower_mv
let opening_upper_pct = 100 * opening_upper_mv / spacing_upper_mv
let opening_lower_pct = 100 * opening_lower_mv / spacing_lower_mv

print upper_mv middle_mv lower_mv spacing_upper_mv spacing_lower_mv
print opening_upper_mv opening_lower_mv opening_upper_pct opening_lower_pct
print errors compared polarity
quit
.endc
.end
