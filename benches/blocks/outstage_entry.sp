outstage_entry bench: start-up and step response of the reference entry loop
.include $ROOT/cells/outstage.spice
.include $ROOT/cells/wires/outstage.spice
.option itl4=100 gmin=1e-9

* rails ramp up from zero, iref steps by 10 % at 30 ns and back at 45 ns with 20 ps edges
Vcc vcc 0 pwl(0 0 2n {vcc})
Vvdd vdd 0 pwl(0 0 2n {vdd})
Vlogic vlogic 0 pwl(0 0 1n {vlogic})
Vpd pd 0 0
Vdrvp drvp 0 pwl(0 0 2n 1.3)
Vdrvn drvn 0 pwl(0 0 2n 1.3)
Ioutstage outstagegate 0 100u
Xmoutstage0 outstagegate outstagegate vdd vdd sg13_hv_pmos w=10u l=1u
Xmoutstage1 irefbase outstagegate vdd vdd sg13_hv_pmos w=10u l=1u
Istep 0 irefbase pwl(0 0 30n 0 30.02n 10u 45n 10u 45.02n 0)
Viref irefbase iref 0
Xoutstage drvp drvn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 pd iref vlogic vcc 0 outstage

.save v(xoutstage.ntop) v(xoutstage.nsmall) v(xoutstage.nref) i(viref)

.control
tran 5p 60n 0 20p uic
meas tran settled find v(xoutstage.nsmall) at=29.9n
meas tran stepped find v(xoutstage.nsmall) at=44.9n
meas tran peak max v(xoutstage.nsmall) from=30n to=44.9n
meas tran back min v(xoutstage.nsmall) from=45n to=59.9n
meas tran rise10 when v(xoutstage.nsmall)=0.1 rise=1
let overshoot_pct = (peak - stepped)/(stepped - settled)*100
let undershoot_pct = (settled - back)/(stepped - settled)*100
let start_ns = rise10*1e9
let step_mv = (stepped - settled)*1000
let crossing = settled + 0.9*(stepped - settled)
meas tran reach when v(xoutstage.nsmall)=$&crossing rise=1 from=30n
let settle_ns = (reach - 30n)*1e9
echo
print start_ns step_mv overshoot_pct undershoot_pct settle_ns
quit
.endc
.end
