* sugrix comparator offset, input ramp across the reference
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/wires/comparator.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp_start=-0.01 ramp_stop=0.01 ramp_time=0.8u period=10n first_fall=10.05n

vvdd vdd 0 dc {vdd}
vvcc vcc 0 dc {vcc}
vvlogic vlogic 0 dc {vlogic}
vvmaster vmaster 0 dc {vdd}
xiref iref unused1 unused2 unused3 unused4 unused5 unused6 vdd vmaster 0 bench_iref

* arm level ramps 0.25 mV a clock cycle through the reference at vcc - 660 mV
* 10 mV either side leaves over 3 sigma of offset beyond the worst of eight samples (-5.0 mV)
vsense sense_open vcc pwl(0 {ramp_start-0.66} {ramp_time} {ramp_stop-0.66})
rsense sense_open sense 50
vref ref_open vcc dc -0.66
rref ref_open ref 50

vclk clk_open 0 pulse(0 {vlogic} 5n 100p 100p 4.9n {period})
rclk clk_open clk 100
vpd pd_register 0 dc 0
xbuffer_pd pd pd_register vlogic 0 sg13g2_buf_1

xdut sense ref clk cmp pd iref vlogic vdd 0 comparator
xload load cmp vlogic 0 sg13g2_inv_1

* Steps of at most 10 ps, because at 20 ps sample 8 stopped in the kit's self-heated HBT
* model (a NaN in xqs1), and every sample read the same offset at 10 ps.
.tran 20p 0.8u 0 10p
.option acct
.save v(cmp)
.meas tran tflip when v(cmp)='vlogic/2' rise=1
.meas tran offset_mv param='1000*(ramp_start+(ramp_stop-ramp_start)*(first_fall+floor((tflip-first_fall)/period)*period)/ramp_time)'
.end
