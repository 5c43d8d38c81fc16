drive bench: predriver and output stage at 25 Gb/s into bond wires and EAM arms
.include $ROOT/cells/predriver.spice
.include $ROOT/cells/wires/predriver.spice
.include $ROOT/cells/outstage.spice
.include $ROOT/cells/wires/outstage.spice

* The HBT self-heating model can stall the transient while currents start up, so every
* junction gets 1 nS of gmin and each step more Newton iterations than the default.
.option itl4=100 gmin=1e-9

* supplies ramp up from zero
* The operating point of the whole chain does not converge in ngspice, so every run
* starts from zero with the rails ramped over 2 ns.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vcc vcc 0 pwl(0 0 2n {vcc})
Vlogic vlogic 0 pwl(0 0 1n {vlogic})
Vpd pd 0 0

* iref mirrors on vdd, one per block
Ipredriver predrivergate 0 100u
Xmpredriver0 predrivergate predrivergate vdd vdd sg13_hv_pmos w=10u l=1u
Xmpredriver1 irefpredriver predrivergate vdd vdd sg13_hv_pmos w=10u l=1u
Vipredriver irefpredriver irefpredriverin 0
Ioutstage outstagegate 0 100u
Xmoutstage0 outstagegate outstagegate vdd vdd sg13_hv_pmos w=10u l=1u
Xmoutstage1 irefoutstage outstagegate vdd vdd sg13_hv_pmos w=10u l=1u
Vioutstage irefoutstage irefoutstagein 0

* three-level symbols, 40 ps each, 15 ps edges, pattern with every transition
* symbols: 0 0 +1 +1 0 -1 -1 +1 -1 0, repeated
.param ui=40p edge=15p
Vsymbol symbol 0 pwl(
+ 0 0  {2*ui-edge} 0  {2*ui} 1  {4*ui-edge} 1  {4*ui} 0  {5*ui-edge} 0  {5*ui} -1
+ {7*ui-edge} -1  {7*ui} 1  {8*ui-edge} 1  {8*ui} -1  {9*ui-edge} -1  {9*ui} 0  {10*ui} 0
+ r=0)
Bsp spsource 0 v = v(vdd) - 0.2 + 0.2*v(symbol)
Bsn snsource 0 v = v(vdd) - 0.2 - 0.2*v(symbol)
Rsp spsource sp 50
Rsn snsource sn 50

* trim controls
* trimon is 1 in the trim run and 0 in the data run. The trim run holds the pair and
* steps bias code 0, 31, 0 and mod code 0, 0, 15 in 15 ns segments.
Vtrimon trimon 0 dc 1
Vtrimbias trimbias 0 pwl(0 0 15n 0 15.01n 31 30n 31 30.01n 0)
Vtrimmod trimmod 0 pwl(0 0 30n 0 30.01n 15)
Vmodset modset 0 dc 8
Vholddata holddata 0 pwl(0 1 12n 1 12.05n 0)
Bmodcode modcode 0 v = v(trimon) > 0.5 ? v(trimmod) : v(modset)
Bbiascode biascode 0 v = v(trimon) > 0.5 ? v(trimbias) : 16
Bhalf half 0 v = v(trimon) > 0.5 ? 0 : v(vlogic)
Bhold hold 0 v = v(trimon) > 0.5 ? v(vlogic) : v(vlogic)*v(holddata)

* code bits at vlogic levels
Bmod0 mod0 0 v = v(vlogic)*(floor(v(modcode)+0.5) - 2*floor((floor(v(modcode)+0.5))/2))
Bmod1 mod1 0 v = v(vlogic)*(floor((floor(v(modcode)+0.5))/2) - 2*floor((floor(v(modcode)+0.5))/4))
Bmod2 mod2 0 v = v(vlogic)*(floor((floor(v(modcode)+0.5))/4) - 2*floor((floor(v(modcode)+0.5))/8))
Bmod3 mod3 0 v = v(vlogic)*(floor((floor(v(modcode)+0.5))/8) - 2*floor((floor(v(modcode)+0.5))/16))
Bbias0 bias0 0 v = v(vlogic)*(floor(v(biascode)+0.5) - 2*floor((floor(v(biascode)+0.5))/2))
Bbias1 bias1 0 v = v(vlogic)*(floor((floor(v(biascode)+0.5))/2) - 2*floor((floor(v(biascode)+0.5))/4))
Bbias2 bias2 0 v = v(vlogic)*(floor((floor(v(biascode)+0.5))/4) - 2*floor((floor(v(biascode)+0.5))/8))
Bbias3 bias3 0 v = v(vlogic)*(floor((floor(v(biascode)+0.5))/8) - 2*floor((floor(v(biascode)+0.5))/16))
Bbias4 bias4 0 v = v(vlogic)*(floor((floor(v(biascode)+0.5))/16) - 2*floor((floor(v(biascode)+0.5))/32))

* blocks
Xpredriver sp sn hold drvp drvn pd irefpredriverin vlogic vdd 0 predriver
Xoutstage drvp drvn outp outn mod0 mod1 mod2 mod3 bias0 bias1 bias2 bias3 bias4
+ bias0 bias1 bias2 bias3 bias4 half pd irefoutstagein vlogic vcc 0 outstage

* bond wires and EAM arms
Lbondp outp bondp 0.2n
Rbondp bondp wirep 1.57
Reamp wirep eamp 10
Deamp eamp vcc deam
Lbondn outn bondn 0.2n
Rbondn bondn wiren 1.57
Reamn wiren eamn 10
Deamn eamn vcc deam
.model deam d(is=1e-18 cjo=80f vj=0.8 m=0.5)

.save v(outp) v(outn) v(eamp) v(eamn) v(symbol) v(vdd) v(vcc) i(vdd) i(vcc) i(vlogic)
+ v(xoutstage.tail) v(drvp) v(drvn)

.control
set wr_singlescale

* trim run: Rbt from two bias codes, Imod from the held level at mod codes 0 and 15
tran 10p 45n 0 50p uic
let level = (v(outp) + v(outn))/2
meas tran level_a avg level from=12n to=15n
meas tran level_b avg level from=27n to=30n
meas tran level_c avg level from=42n to=45n
meas tran supply avg v(vcc) from=12n to=15n
let rbt = (level_a - level_b)/(31*0.4m)
let imod0 = 2*((supply - level_a)/rbt - 0.05m)
let imod15 = 2*((supply - level_c)/rbt - 0.05m)
let step = (imod15 - imod0)/15
let code = floor((1.585/(2*rbt) - imod0)/step + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let modcode = code
let rbt_ohm = rbt
let imod_ma = (imod0 + code*step)*1000
echo
print modcode rbt_ohm imod_ma
alter vmodset dc = $&code
alter vtrimon dc = 0

* data run: 12 ns held, then the pattern with bias codes 16 and half high
tran 1p 18n 0 2p uic
let eam = v(eamp) - v(eamn)
let out = v(outp) - v(outn)

* sample each symbol 30 ps after its edge, past the chain delay
* Symbol k of a period starts its edge at k x 40 ps - 15 ps, so its middle is 7.5 ps
* before the boundary. The pattern period is 400 ps and one starts at 15.2 ns.
let t0 = 15.2n
let edge7 = t0 + 7*40p - 7.5p
meas tran output_cross when eam=0 rise=1 from=$&edge7
let delay = output_cross - edge7
let delay_ps = delay*1e12
let plus = 0
let zero = 0
let minus = 0
let nplus = 0
let nzero = 0
let nminus = 0
let pattern = vector(10)
let pattern[2] = 1
let pattern[3] = 1
let pattern[5] = -1
let pattern[6] = -1
let pattern[7] = 1
let pattern[8] = -1
let k = 0
while k < 40
  let phase = k - 10*floor(k/10)
  let sample = t0 + k*40p - 7.5p + delay + 30p
  meas tran value find eam at=$&sample
  if pattern[phase] > 0.5
    let plus = plus + value
    let nplus = nplus + 1
  end
  if pattern[phase] < -0.5
    let minus = minus + value
    let nminus = nminus + 1
  end
  if abs(pattern[phase]) < 0.5
    let zero = zero + value
    let nzero = nzero + 1
  end
  let k = k + 1
end
let level_plus_v = plus/nplus
let level_zero_v = zero/nzero
let level_minus_v = minus/nminus
let swing_vpp = level_plus_v - level_minus_v

* rise and settling of the -1 to +1 step at symbol 7
let edge_start = output_cross - 30p
let edge_end = output_cross + 30p
let low20 = level_minus_v + 0.2*swing_vpp
let high80 = level_minus_v + 0.8*swing_vpp
meas tran t20 when eam=$&low20 rise=1 from=$&edge_start to=$&edge_end
meas tran t80 when eam=$&high80 rise=1 from=$&edge_start to=$&edge_end
let rise_ps = (t80 - t20)*1e12
let band = 0.05*swing_vpp
let first = output_cross
let final = output_cross + 40p
let last = first
let i = 0
let n = length(time)
while i < n
  if time[i] > first
    if time[i] < final
      if abs(eam[i] - level_plus_v) > band
        let last = time[i]
      end
    end
  end
  let i = i + 1
end
let settle_ps = (last - output_cross)*1e12

* supply currents while data runs, and the held state before it
meas tran idd_ma avg i(vdd) from=15n to=18n
meas tran icc_ma avg i(vcc) from=15n to=18n
meas tran held_p avg v(outp) from=10n to=12n
meas tran held_n avg v(outn) from=10n to=12n
meas tran emitter_v avg v(xoutstage.tail) from=10n to=12n
let idd_ma = -idd_ma*1000
let icc_ma = -icc_ma*1000
let held_offset_mv = (held_p - held_n)*1000
let held_level_v = (held_p + held_n)/2
let mean = (v(outp) + v(outn))/2
meas tran data_level_v avg mean from=15.2n to=17.6n
let held_error_mv = (held_level_v - data_level_v)*1000
let power_mw = idd_ma*v(vdd)[n-1] + icc_ma*v(vcc)[n-1]

echo
print delay_ps level_plus_v level_zero_v level_minus_v swing_vpp rise_ps settle_ps
print held_level_v data_level_v held_error_mv held_offset_mv emitter_v idd_ma icc_ma power_mw
wrdata drive.txt eam out v(drvp) v(drvn)
quit
.endc
.end
