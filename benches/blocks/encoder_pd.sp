encoder power-down bench: inputs from powered-down CML loads, predriver as the load
.include $ROOT/cells/encoder.spice
.include $ROOT/cells/wires/encoder.spice
.include $ROOT/cells/predriver.spice
.include $ROOT/cells/wires/predriver.spice

* rails ramp from zero
* The encoder has its own vdd source so its pin current is read apart from the
* predriver's. Current into sp and sn from a neighbour shows up on that pin.
vvdd vdd 0 pwl(0 0 2n {vdd})
vencoder vddencoder 0 pwl(0 0 2n {vdd})
vbench vddbench 0 pwl(0 0 2n {vdd})
vvlogic vlogic 0 pwl(0 0 1n {vlogic})
vpd pd 0 pwl(0 0 1n {vlogic})
vhold hold 0 0

* iref from a PMOS mirror on vdd
iref0 irefbench 0 100u
xpref irefbench irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xpencoder irefencoder irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
xppredriver irefpredriver irefbench vddbench vddbench sg13_hv_pmos w=10u l=1u
virefencoder irefencoder iref2 0
virefpredriver irefpredriver iref3 0

* powered-down precoder and inbuf outputs, load resistors only
ryp vddbench yp 150
ryn vddbench yn 150
rclkp vddbench clkp 75
rclkn vddbench clkn 75

xdut yp yn clkp clkn sp sn pd iref2 vddencoder 0 encoder
xload sp sn hold drvp drvn pd iref3 vlogic vdd 0 predriver

.option itl4=100
.tran 50p 120n 0 50p uic
.save i(vencoder) i(vvdd) i(virefencoder) i(virefpredriver)
.meas tran iencoder avg i(vencoder) from=60n to=120n
.meas tran ipredriver avg i(vvdd) from=60n to=120n
.meas tran irefencoder avg i(virefencoder) from=60n to=120n
.meas tran irefpredriver avg i(virefpredriver) from=60n to=120n
.meas tran encoder_pd_ua param='-iencoder*1e6'
.meas tran predriver_pd_ua param='-ipredriver*1e6'
.meas tran iref_encoder_pd_ua param='irefencoder*1e6'
.end
