* Sugrix channel: the analog path with its code inputs, and the channel with its calibration logic

.subckt sugrix_analog dinp dinn clkinp clkinn outp outn refp refn calclk cmpp cmpn pd hold half
+ mod0 mod1 mod2 mod3 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic vss

* coding core
xinbuf dinp dinn clkinp clkinn dp dn clkp clkn pd iref0 vdd vss inbuf
xprecoder dp dn clkp clkn yp yn pd iref1 vdd vss precoder
xencoder yp yn clkp clkn sp sn pd iref2 vdd vss encoder

* wiring between the coding blocks, from the drawn core's placement
xcorewires yp yn clkp clkn vss sugrix_core_wires

* driver
xpredriver sp sn hold drvp drvn pd iref3 vlogic vdd vss predriver
xoutstage drvp drvn outp outn mod0 mod1 mod2 mod3 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 half pd iref4
+ vlogic vcc vss outstage

* level sensing
xsensep outp refp calclk cmpp pd iref5 vlogic vdd vss comparator
xsensen outn refn calclk cmpn pd iref6 vlogic vdd vss comparator
.ends sugrix_analog

* About 100 um of Metal4 for each net between the input buffer, precoder and encoder
.subckt sugrix_core_wires yp yn clkp clkn vss
Xwyp yp vss cparasitic c=10f
Xwyn yn vss cparasitic c=10f
Xwclkp clkp vss cparasitic c=15f
Xwclkn clkn vss cparasitic c=15f
.ends sugrix_core_wires

.subckt sugrix dinp dinn clkinp clkinn outp outn refp refn calclk en mod0 mod1 mod2 mod3 done
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic vss
xanalog dinp dinn clkinp clkinn outp outn refp refn calclk cmpp cmpn pd hold half
+ mod0 mod1 mod2 mod3 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic vss sugrix_analog
xcal calclk en cmpp cmpn pd hold half bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 done vlogic vss bias_cal
.ends sugrix
