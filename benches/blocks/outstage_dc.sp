outstage_dc bench: trim, output levels and the Vce range of every output-stage HBT
.include $ROOT/cells/predriver.spice
.include $ROOT/cells/wires/predriver.spice
.include $ROOT/cells/outstage.spice
.include $ROOT/cells/wires/outstage.spice

* The HBT self-heating model can stall the transient while currents start up, so every
* junction gets 1 nS of gmin and each step more Newton iterations than the default.
.option itl4=100 gmin=1e-9

* supplies ramp up from zero
* The operating point of the whole chain does not converge in ngspice, so the states
* are stepped in a transient, 4 ns each, and sampled 0.1 ns before each step.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vcc vcc 0 pwl(0 0 2n {vcc})
Vlogic vlogic 0 pwl(0 0 1n {vlogic})
Vpd pd 0 0

* iref mirrors on vdd, one per block
Ipredriver predrivergate 0 100u
Xmpredriver0 predrivergate predrivergate vdd vdd sg13_hv_pmos w=10u l=1u
Xmpredriver1 irefpredriver predrivergate vdd vdd sg13_hv_pmos w=10u l=1u
Ioutstage outstagegate 0 100u
Xmoutstage0 outstagegate outstagegate vdd vdd sg13_hv_pmos w=10u l=1u
Xmoutstage1 irefoutstage outstagegate vdd vdd sg13_hv_pmos w=10u l=1u

* trim run: hold, bias code 0, 31, 0 and mod code 0, 0, 15 in 15 ns segments
Vtrimon trimon 0 dc 1
Vtrimbias trimbias 0 pwl(0 0 15n 0 15.01n 31 30n 31 30.01n 0)
Vtrimmod trimmod 0 pwl(0 0 30n 0 30.01n 15)
Vmodset modset 0 dc 8

* sweep states: mod code offset, half, bias codes of both arms, symbol and hold
* Each offset and half value covers the pairs (0, 0), (31, 31), (0, 31), (31, 0), and
* each pair the states 0, +1, -1 and hold.
Voffset offset 0 pwl(
+ 0 -1 140n -1 140.02n 0 268n 0 268.02n 1)
Vhalfstep halfstep 0 pwl(
+ 0 0 76n 0 76.02n 1 140n 1 140.02n 0 204n 0 204.02n 1 268n 1 268.02n 0 332n 0 332.02n 1)
Vbiasp biasp 0 pwl(
+ 0 0 28n 0 28.02n 31 44n 31 44.02n 0 60n 0 60.02n 31 76n 31 76.02n 0 92n 0 92.02n 31
+ 108n 31 108.02n 0 124n 0 124.02n 31 140n 31 140.02n 0 156n 0 156.02n 31
+ 172n 31 172.02n 0 188n 0 188.02n 31 204n 31 204.02n 0 220n 0 220.02n 31
+ 236n 31 236.02n 0 252n 0 252.02n 31 268n 31 268.02n 0 284n 0 284.02n 31
+ 300n 31 300.02n 0 316n 0 316.02n 31 332n 31 332.02n 0 348n 0 348.02n 31
+ 364n 31 364.02n 0 380n 0 380.02n 31)
Vbiasn biasn 0 pwl(
+ 0 0 28n 0 28.02n 31 60n 31 60.02n 0 92n 0 92.02n 31 124n 31 124.02n 0 156n 0 156.02n 31
+ 188n 31 188.02n 0 220n 0 220.02n 31 252n 31 252.02n 0 284n 0 284.02n 31
+ 316n 31 316.02n 0 348n 0 348.02n 31 380n 31 380.02n 0)
Vsymbol symbol 0 pwl(
+ 0 0 16n 0 16.02n 1 20n 1 20.02n -1 24n -1 24.02n 0 32n 0 32.02n 1 36n 1 36.02n -1
+ 40n -1 40.02n 0 48n 0 48.02n 1 52n 1 52.02n -1 56n -1 56.02n 0 64n 0 64.02n 1
+ 68n 1 68.02n -1 72n -1 72.02n 0 80n 0 80.02n 1 84n 1 84.02n -1 88n -1 88.02n 0
+ 96n 0 96.02n 1 100n 1 100.02n -1 104n -1 104.02n 0 112n 0 112.02n 1 116n 1 116.02n -1
+ 120n -1 120.02n 0 128n 0 128.02n 1 132n 1 132.02n -1 136n -1 136.02n 0 144n 0 144.02n 1
+ 148n 1 148.02n -1 152n -1 152.02n 0 160n 0 160.02n 1 164n 1 164.02n -1
+ 168n -1 168.02n 0 176n 0 176.02n 1 180n 1 180.02n -1 184n -1 184.02n 0 192n 0 192.02n 1
+ 196n 1 196.02n -1 200n -1 200.02n 0 208n 0 208.02n 1 212n 1 212.02n -1
+ 216n -1 216.02n 0 224n 0 224.02n 1 228n 1 228.02n -1 232n -1 232.02n 0 240n 0 240.02n 1
+ 244n 1 244.02n -1 248n -1 248.02n 0 256n 0 256.02n 1 260n 1 260.02n -1
+ 264n -1 264.02n 0 272n 0 272.02n 1 276n 1 276.02n -1 280n -1 280.02n 0 288n 0 288.02n 1
+ 292n 1 292.02n -1 296n -1 296.02n 0 304n 0 304.02n 1 308n 1 308.02n -1
+ 312n -1 312.02n 0 320n 0 320.02n 1 324n 1 324.02n -1 328n -1 328.02n 0 336n 0 336.02n 1
+ 340n 1 340.02n -1 344n -1 344.02n 0 352n 0 352.02n 1 356n 1 356.02n -1
+ 360n -1 360.02n 0 368n 0 368.02n 1 372n 1 372.02n -1 376n -1 376.02n 0 384n 0 384.02n 1
+ 388n 1 388.02n -1 392n -1 392.02n 0)
Vholdstate holdstate 0 pwl(
+ 0 0 24n 0 24.02n 1 28n 1 28.02n 0 40n 0 40.02n 1 44n 1 44.02n 0 56n 0 56.02n 1
+ 60n 1 60.02n 0 72n 0 72.02n 1 76n 1 76.02n 0 88n 0 88.02n 1 92n 1 92.02n 0
+ 104n 0 104.02n 1 108n 1 108.02n 0 120n 0 120.02n 1 124n 1 124.02n 0 136n 0 136.02n 1
+ 140n 1 140.02n 0 152n 0 152.02n 1 156n 1 156.02n 0 168n 0 168.02n 1 172n 1 172.02n 0
+ 184n 0 184.02n 1 188n 1 188.02n 0 200n 0 200.02n 1 204n 1 204.02n 0 216n 0 216.02n 1
+ 220n 1 220.02n 0 232n 0 232.02n 1 236n 1 236.02n 0 248n 0 248.02n 1 252n 1 252.02n 0
+ 264n 0 264.02n 1 268n 1 268.02n 0 280n 0 280.02n 1 284n 1 284.02n 0 296n 0 296.02n 1
+ 300n 1 300.02n 0 312n 0 312.02n 1 316n 1 316.02n 0 328n 0 328.02n 1 332n 1 332.02n 0
+ 344n 0 344.02n 1 348n 1 348.02n 0 360n 0 360.02n 1 364n 1 364.02n 0 376n 0 376.02n 1
+ 380n 1 380.02n 0 392n 0 392.02n 1)

Bmodcode modcode 0 v = v(trimon) > 0.5 ? v(trimmod) : min(max(v(modset) + v(offset), 0), 15)
Bcodep codep 0 v = v(trimon) > 0.5 ? v(trimbias) : v(biasp)
Bcoden coden 0 v = v(trimon) > 0.5 ? v(trimbias) : v(biasn)
Bhalf half 0 v = v(trimon) > 0.5 ? 0 : v(vlogic)*v(halfstep)
Bhold hold 0 v = v(trimon) > 0.5 ? v(vlogic) : v(vlogic)*v(holdstate)
Bsp spsource 0 v = v(vdd) - 0.2 + 0.2*v(symbol)
Bsn snsource 0 v = v(vdd) - 0.2 - 0.2*v(symbol)
Rsp spsource sp 50
Rsn snsource sn 50

* code bits at vlogic levels
Bmod0 mod0 0 v = v(vlogic)*(floor(floor(v(modcode)+0.5)/1) - 2*floor(floor(v(modcode)+0.5)/2))
Bmod1 mod1 0 v = v(vlogic)*(floor(floor(v(modcode)+0.5)/2) - 2*floor(floor(v(modcode)+0.5)/4))
Bmod2 mod2 0 v = v(vlogic)*(floor(floor(v(modcode)+0.5)/4) - 2*floor(floor(v(modcode)+0.5)/8))
Bmod3 mod3 0 v = v(vlogic)*(floor(floor(v(modcode)+0.5)/8) - 2*floor(floor(v(modcode)+0.5)/16))
Bp0 p0 0 v = v(vlogic)*(floor(floor(v(codep)+0.5)/1) - 2*floor(floor(v(codep)+0.5)/2))
Bp1 p1 0 v = v(vlogic)*(floor(floor(v(codep)+0.5)/2) - 2*floor(floor(v(codep)+0.5)/4))
Bp2 p2 0 v = v(vlogic)*(floor(floor(v(codep)+0.5)/4) - 2*floor(floor(v(codep)+0.5)/8))
Bp3 p3 0 v = v(vlogic)*(floor(floor(v(codep)+0.5)/8) - 2*floor(floor(v(codep)+0.5)/16))
Bp4 p4 0 v = v(vlogic)*(floor(floor(v(codep)+0.5)/16) - 2*floor(floor(v(codep)+0.5)/32))
Bn0 n0 0 v = v(vlogic)*(floor(floor(v(coden)+0.5)/1) - 2*floor(floor(v(coden)+0.5)/2))
Bn1 n1 0 v = v(vlogic)*(floor(floor(v(coden)+0.5)/2) - 2*floor(floor(v(coden)+0.5)/4))
Bn2 n2 0 v = v(vlogic)*(floor(floor(v(coden)+0.5)/4) - 2*floor(floor(v(coden)+0.5)/8))
Bn3 n3 0 v = v(vlogic)*(floor(floor(v(coden)+0.5)/8) - 2*floor(floor(v(coden)+0.5)/16))
Bn4 n4 0 v = v(vlogic)*(floor(floor(v(coden)+0.5)/16) - 2*floor(floor(v(coden)+0.5)/32))

* blocks, loaded by the EAM arms
Xpredriver sp sn hold drvp drvn pd irefpredriver vlogic vdd 0 predriver
Xoutstage drvp drvn outp outn mod0 mod1 mod2 mod3 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4
+ half pd irefoutstage vlogic vcc 0 outstage
Lbondp outp bondp 0.2n
Rbondp bondp wirep 1.57
Reamp wirep eamp 10
Deamp eamp vcc deam
Lbondn outn bondn 0.2n
Rbondn bondn wiren 1.57
Reamn wiren eamn 10
Deamn eamn vcc deam
.model deam d(is=1e-18 cjo=80f vj=0.8 m=0.5)

.save v(outp) v(outn) v(vcc) v(xoutstage.xp) v(xoutstage.xn) v(xoutstage.tail)
+ v(xoutstage.vbp) v(xoutstage.vbn)

.control
* trim: Rbt from two bias codes, Imod from the held level at mod codes 0 and 15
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
let swing_code0_v = 2*rbt*imod0
let swing_code15_v = 2*rbt*imod15
let swing_trim_v = 2*rbt*(imod0 + code*step)
let level_code0_v = level_a
let level_code31_v = level_b
echo
print modcode rbt_ohm swing_code0_v swing_code15_v swing_trim_v level_code0_v level_code31_v
alter vmodset dc = $&code
alter vtrimon dc = 0

* sweep
tran 10p 396n 0 50p uic
let cascode_p = v(outp) - v(xoutstage.xp)
let cascode_n = v(outn) - v(xoutstage.xn)
let switch_p = v(xoutstage.xn) - v(xoutstage.tail)
let switch_n = v(xoutstage.xp) - v(xoutstage.tail)
let buffer_p = v(vcc) - v(xoutstage.vbp)
let buffer_n = v(vcc) - v(xoutstage.vbn)
let vce_min_v = 10
let vce_max_v = 0
let emitter_min_v = 10
let emitter_max_v = 0
let k = 0
while k < 96
  let sample = 12n + (k + 1)*4n - 0.1n
  meas tran a find cascode_p at=$&sample
  meas tran b find cascode_n at=$&sample
  meas tran c find switch_p at=$&sample
  meas tran d find switch_n at=$&sample
  meas tran e find buffer_p at=$&sample
  meas tran f find buffer_n at=$&sample
  meas tran g find v(xoutstage.tail) at=$&sample
  let low = a
  let high = a
  let values = vector(5)
  let values[0] = b
  let values[1] = c
  let values[2] = d
  let values[3] = e
  let values[4] = f
  let j = 0
  while j < 5
    if values[j] < low
      let low = values[j]
    end
    if values[j] > high
      let high = values[j]
    end
    let j = j + 1
  end
  if low < vce_min_v
    let vce_min_v = low
    let worst_low_state = k
  end
  if high > vce_max_v
    let vce_max_v = high
    let worst_high_state = k
  end
  if g < emitter_min_v
    let emitter_min_v = g
  end
  if g > emitter_max_v
    let emitter_max_v = g
  end
  let k = k + 1
end
echo
print vce_min_v vce_max_v worst_low_state worst_high_state emitter_min_v emitter_max_v
quit
.endc
.end
