outstage_steps bench: volts per bias step, swing per mod code and range ends, held state
.include $ROOT/cells/predriver.spice
.include $ROOT/cells/wires/predriver.spice
.include $ROOT/cells/outstage.spice
.include $ROOT/cells/wires/outstage.spice
.option itl4=100 gmin=1e-9

* rails ramp up from zero, the predriver holds the drive lines
Vcc vcc 0 pwl(0 0 2n {vcc})
Vvdd vdd 0 pwl(0 0 2n {vdd})
Vlogic vlogic 0 pwl(0 0 1n {vlogic})
Vpd pd 0 0
Bhold hold 0 v = v(vlogic)
Bsp spsource 0 v = v(vdd) - 0.2
Bsn snsource 0 v = v(vdd) - 0.2
Rsp spsource sp 50
Rsn snsource sn 50
Ipredriver predrivergate 0 100u
Xmpredriver0 predrivergate predrivergate vdd vdd sg13_hv_pmos w=10u l=1u
Xmpredriver1 irefpredriver predrivergate vdd vdd sg13_hv_pmos w=10u l=1u
Ioutstage outstagegate 0 100u
Xmoutstage0 outstagegate outstagegate vdd vdd sg13_hv_pmos w=10u l=1u
Xmoutstage1 iref outstagegate vdd vdd sg13_hv_pmos w=10u l=1u
Xpredriver sp sn hold drvp drvn pd irefpredriver vlogic vdd 0 predriver

* first run: mod codes 0 to 15 at bias code 0, then mod 0 at bias 16, 3 ns each after 15 ns
* second run: the trimmed mod code with half, bias codes 0, 1 and 31
Vrun run 0 dc 0
Vmodset modset 0 dc 0
Vstair stair 0 pwl(0 0 15n 0
+ 15.01n 1 18n 1 18.01n 2 21n 2 21.01n 3 24n 3 24.01n 4 27n 4 27.01n 5 30n 5 30.01n 6 33n 6
+ 33.01n 7 36n 7 36.01n 8 39n 8 39.01n 9 42n 9 42.01n 10 45n 10 45.01n 11 48n 11 48.01n 12 51n 12
+ 51.01n 13 54n 13 54.01n 14 57n 14 57.01n 15 60n 15 60.01n 16)
Vends ends 0 pwl(0 0 15n 0 15.01n 1 18n 1 18.01n 31)
Bmodcode modcode 0 v = v(run) > 0.5 ? v(modset) : (v(stair) > 15.5 ? 0 : v(stair))
Bbiascode biascode 0 v = v(run) > 0.5 ? v(ends) : (v(stair) > 15.5 ? 16 : 0)
Bhalf half 0 v = v(run) > 0.5 ? v(vlogic) : 0
Bm0 m0 0 v = v(vlogic)*(floor(v(modcode)+0.5) - 2*floor(floor(v(modcode)+0.5)/2))
Bm1 m1 0 v = v(vlogic)*(floor(floor(v(modcode)+0.5)/2) - 2*floor(floor(v(modcode)+0.5)/4))
Bm2 m2 0 v = v(vlogic)*(floor(floor(v(modcode)+0.5)/4) - 2*floor(floor(v(modcode)+0.5)/8))
Bm3 m3 0 v = v(vlogic)*(floor(floor(v(modcode)+0.5)/8) - 2*floor(floor(v(modcode)+0.5)/16))
Bb0 b0 0 v = v(vlogic)*(floor(v(biascode)+0.5) - 2*floor(floor(v(biascode)+0.5)/2))
Bb1 b1 0 v = v(vlogic)*(floor(floor(v(biascode)+0.5)/2) - 2*floor(floor(v(biascode)+0.5)/4))
Bb2 b2 0 v = v(vlogic)*(floor(floor(v(biascode)+0.5)/4) - 2*floor(floor(v(biascode)+0.5)/8))
Bb3 b3 0 v = v(vlogic)*(floor(floor(v(biascode)+0.5)/8) - 2*floor(floor(v(biascode)+0.5)/16))
Bb4 b4 0 v = v(vlogic)*(floor(floor(v(biascode)+0.5)/16) - 2*floor(floor(v(biascode)+0.5)/32))

Xoutstage drvp drvn outp outn m0 m1 m2 m3 b0 b1 b2 b3 b4 b0 b1 b2 b3 b4
+ half pd iref vlogic vcc 0 outstage

.save v(outp) v(outn) v(vcc) v(xoutstage.tail) v(xoutstage.dsmall) v(xoutstage.scopy)
+ v(xoutstage.dref) v(xoutstage.casrep) v(xoutstage.dbp4) v(xoutstage.vx) v(xoutstage.vfe)

.control
tran 30p 63n 0 0.3n uic
let level = (v(outp) + v(outn))/2
meas tran supply avg v(vcc) from=12n to=15n
meas tran entry find v(xoutstage.dsmall) at=14.9n
meas tran copy find v(xoutstage.scopy) at=14.9n
meas tran reference find v(xoutstage.dref) at=14.9n
meas tran replica find v(xoutstage.casrep) at=14.9n
meas tran vx_v find v(xoutstage.vx) at=14.9n
meas tran vfe_v find v(xoutstage.vfe) at=14.9n
meas tran cell find v(xoutstage.dbp4) at=62.9n
let entry_mv = (entry - copy)*1000
let replica_mv = (replica - reference)*1000
let cell_mv = (cell - reference)*1000
let swing = vector(16)
let k = 0
while k < 16
  let sample = 15n + k*3n - 0.1n
  meas tran held find level at=$&sample
  let swing[k] = 4*(supply - held)
  let k = k + 1
end
meas tran level0 find level at=14.9n
meas tran level16 find level at=62.9n
let step_mv = (level0 - level16)/16*1000
let swing = swing - 4*step_mv/8000
let code = 0
let best = 10
let k = 0
while k < 16
  if abs(swing[k] - 1.585) < best
    let best = abs(swing[k] - 1.585)
    let code = k
  end
  let k = k + 1
end
let modcode = code
let swing_code0_v = swing[0]
let swing_code15_v = swing[15]
let swing_trim_v = swing[code]
echo
print entry_mv replica_mv cell_mv vx_v vfe_v step_mv modcode swing_code0_v swing_code15_v swing_trim_v
alter vmodset dc = $&code
alter vrun dc = 1

tran 30p 21n 0 0.3n uic
let level = (v(outp) + v(outn))/2
meas tran supply avg v(vcc) from=12n to=15n
meas tran floorlevel find level at=14.9n
meas tran code1level find level at=17.9n
meas tran toplevel find level at=20.9n
meas tran tail_v find v(xoutstage.tail) at=14.9n
let floor_mv = (supply - floorlevel)*1000
let code1_mv = (supply - code1level)*1000
let top_mv = (supply - toplevel)*1000
echo
print floor_mv code1_mv top_mv tail_v
quit
.endc
.end
