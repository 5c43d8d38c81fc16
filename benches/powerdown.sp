* sugrix power-down current, en low, calibration clock running
.include $ROOT/cells/blocks.spice
.include $ROOT/cells/sugrix.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/bias_cal.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rails ramp from zero, since the channel's operating point does not converge
vvdd vdd 0 pwl(0 0 2n {vdd})
vvcc vcc 0 pwl(0 0 2n {vcc})
vvlogic vlogic 0 pwl(0 0 1n {vlogic})
vvmaster vmaster 0 pwl(0 0 2n {vdd})
.option itl4=100
xiref iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vmaster 0 bench_iref
xeamp outp eamp vcc eam_arm
xeamn outn eamn vcc eam_arm

* idle link: data and clock held, references present
vdinp dinp_open vdd dc -0.15
rdinp dinp_open dinp 50
vdinn dinn_open vdd dc -0.45
rdinn dinn_open dinn 50
vclkp clkp_open vdd dc -0.45
rclkp clkp_open clkinp 50
vclkn clkn_open vdd dc -0.15
rclkn clkn_open clkinn 50
vrefp refp_open vcc dc -0.66
rrefp refp_open refp 50
vrefn refn_open vcc dc -0.66
rrefn refn_open refn 50

vcalclk calclk_open 0 pulse(0 {vlogic} 5n 100p 100p 4.9n 10n)
rcalclk calclk_open calclk 100
ven en 0 dc 0
* mod code 12 from registers through kit buffers
vmod0 mod0_register 0 dc 0
vmod1 mod1_register 0 dc 0
vmod2 mod2_register 0 dc {vlogic}
vmod3 mod3_register 0 dc {vlogic}
xbuffer_mod0 mod0 mod0_register vlogic 0 sg13g2_buf_1
xbuffer_mod1 mod1 mod1_register vlogic 0 sg13g2_buf_1
xbuffer_mod2 mod2 mod2_register vlogic 0 sg13g2_buf_1
xbuffer_mod3 mod3 mod3_register vlogic 0 sg13g2_buf_1

xdut dinp dinn clkinp clkinn outp outn refp refn calclk en mod0 mod1 mod2 mod3 done
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic 0 sugrix

.tran 50p 120n 0 50p uic
.option acct
.save i(vvdd) i(vvcc) i(vvlogic)
.meas tran idd avg i(vvdd) from=60n to=120n
.meas tran icc avg i(vvcc) from=60n to=120n
.meas tran ilogic avg i(vvlogic) from=60n to=120n
.meas tran idd_ua param='-(idd+icc+ilogic)*1e6'
.end
