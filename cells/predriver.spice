* Sugrix predriver

.subckt predriver_inv in out vlogic vss
Xp out in vlogic vlogic sg13_lv_pmos w=2u l=0.13u  ; static control line, minimum length
Xn out in vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
.ends predriver_inv

* vlogic to vdd level shifter, outb is the inverse of in
* The latch pulls its low side down fast but lets the weak loads raise the other side
* slowly, so outb is buffered from the side that is pulled down at wake-up.
.subckt predriver_shift in inb outb vdd vss
Xn1 low in vss vss sg13_hv_nmos w=4u l=0.45u  ; 130 uA at Vgs 1.14 V overrides the load (gmid hv_nmos table)
Xn2 high inb vss vss sg13_hv_nmos w=4u l=0.45u  ; 130 uA at Vgs 1.14 V overrides the load (gmid hv_nmos table)
Xp1 low high vdd vdd sg13_hv_pmos w=0.5u l=2u  ; weak cross-coupled load
Xp2 high low vdd vdd sg13_hv_pmos w=0.5u l=2u  ; weak cross-coupled load
Xpb outb high vdd vdd sg13_hv_pmos w=4u l=0.45u  ; drives the pd switches
Xnb outb high vss vss sg13_hv_nmos w=2u l=0.45u  ; drives the pd switches
.ends predriver_shift

.subckt predriver sp sn hold drvp drvn pd iref vlogic vdd vss

* control
Xipd pd pdb vlogic vss predriver_inv
Xihold hold holdb vlogic vss predriver_inv
Xibuffer holdb holdon vlogic vss predriver_inv
Xshift pd pdb pdbh vdd vss predriver_shift

* reference input
* iref is copied five times and doubled by a PMOS mirror into a 1 mA reference, so the 7 pF of
* gates on the line settle within a few ns of wake-up. The gate-drain resistors set each
* reference Vds near 0.3 V, close to the Vds of the cascoded cells.
Xiref iref pdbh nsmall vss sg13_hv_nmos w=5u l=0.45u  ; opens iref in power-down, vdd-level gate
Xrsmall nsmall dsmall vss rppd w=1u l=5.9u  ; 1.6 kohm, 160 mV below the gate at 100 uA
Xmsmall dsmall nsmall vss vss sg13_lv_nmos w=10u l=0.5u  ; 10 uA/um, Vdsat 0.17 V at 0.5 um (gmid lv_nmos table)
Xmsoff nsmall pd vss vss sg13_lv_nmos w=1u l=0.13u  ; opens the small reference in power-down
Xmcopy scopy nsmall vss vss sg13_lv_nmos w=50u l=0.5u ng=5  ; 0.5 mA copy
Xmccopy pcopy vlogic scopy vss sg13_hv_nmos w=100u l=0.45u  ; 5 uA/um, Vgs 0.85 V leaves the LV copy 0.35 V (gmid hv_nmos table)
Xmpdiode pcopy pcopy vdd vdd sg13_hv_pmos w=100u l=1u  ; 5 uA/um at 1 um (gmid hv_pmos table)
Xmpout nref pcopy vdd vdd sg13_hv_pmos w=200u l=1u ng=2  ; 1 mA into the gate line
Xmpoff pcopy pdbh vdd vdd sg13_hv_pmos w=1u l=0.45u  ; turns the PMOS mirror off in power-down
Xrref nref dref vss rppd w=10u l=5.9u  ; 160 ohm, 160 mV below the gate at 1 mA
Xmref dref nref vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; ten 100 uA cells
Xmoff nref pd vss vss sg13_lv_nmos w=4u l=0.13u  ; pulls every mirror gate low in power-down

* tail, steered to the data pair or to the hold pair
Xmtail tailsink nref vss vss sg13_lv_nmos w=400u l=0.5u ng=40  ; 4 mA
Xmdata datatail holdb tailsink vss sg13_lv_nmos w=40u l=0.13u  ; 100 uA/um at Vgs 0.75 V, also the tail cascode (gmid lv_nmos table)
Xmhold holdtail holdon tailsink vss sg13_lv_nmos w=40u l=0.13u  ; 100 uA/um at Vgs 0.75 V, also the tail cascode (gmid lv_nmos table)

* keep-alive sinks
* The idle pair keeps about 2 uA through rhigh from the moment vlogic is up, because the
* HBT model stalls the transient when its self-heating sees zero current. 2 uA into
* 62.5 ohm is 0.1 mV of offset.
Xralivedata datatail alivedata vss rhigh w=0.5u l=110u  ; about 290 kohm
Xralivehold holdtail alivehold vss rhigh w=0.5u l=110u  ; about 290 kohm
Xmalivedata alivedata pdb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; open in power-down
Xmalivehold alivehold pdb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; open in power-down

* input followers, five instances a side
* The pair works one Vbe below the inputs, so its collectors on the rail keep about 1.2 V
* of Vce instead of saturating. Its bases sit 0.25 V above the follower emitters, because
* at slow_cold the off side would otherwise see 1.69 V held and more in data.
Xqip1 vdd sp followp vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqip2 vdd sp followp vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqip3 vdd sp followp vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqip4 vdd sp followp vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqip5 vdd sp followp vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqin1 vdd sn follown vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqin2 vdd sn follown vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqin3 vdd sn follown vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqin4 vdd sn follown vss npn13G2 Nx=1  ; 0.2 mA each, matched by count
Xqin5 vdd sn follown vss npn13G2 Nx=1  ; 0.2 mA each, matched by count

* follower loads
* The follower loads are resistors because a MOS sink of 1 mA at this level would put
* about 0.2 pF of drain on the pair bases and slew-limit the falling edges.
Xrisp followp sinkip vss rppd w=1u l=4.5u  ; 1.2 kohm, 1.2 mA at 1.45 V, of which 0.2 mA is the lift
Xrisn follown sinkin vss rppd w=1u l=4.5u  ; 1.2 kohm, 1.2 mA at 1.45 V, of which 0.2 mA is the lift
Xmisp sinkip pdb vss vss sg13_lv_nmos w=40u l=0.13u  ; opens the load in power-down, about 50 mV drop
Xmisn sinkin pdb vss vss sg13_lv_nmos w=40u l=0.13u  ; opens the load in power-down, about 50 mV drop

* data pair base lift
* A PMOS source drives 0.2 mA down through rppd into the follower emitter, and a MIM
* capacitor across the resistor passes the edges.
Xmliftp basep pcopy vdd vdd sg13_hv_pmos w=40u l=1u  ; 0.2 mA from the 5 uA/um mirror
Xmliftn basen pcopy vdd vdd sg13_hv_pmos w=40u l=1u  ; 0.2 mA from the 5 uA/um mirror
Xrliftp basep followp vss rppd w=1u l=4.6u  ; 1.25 kohm, 0.25 V lift
Xrliftn basen follown vss rppd w=1u l=4.6u  ; 1.25 kohm, 0.25 V lift
Xcliftp basep followp cap_cmim w=20u l=20u  ; about 0.6 pF, ten times the pair's base load
Xcliftn basen follown cap_cmim w=20u l=20u  ; about 0.6 pF, ten times the pair's base load

* hold pair base, one Vbe below vdd like the followed inputs
Xqhb vdd vdd holdbase vss npn13G2 Nx=1  ; 0.2 mA, Vce = Vbe
Xmhbc holdbase vlogic sinkhb vss sg13_hv_nmos w=40u l=0.45u  ; 5 uA/um, keeps the LV sink below 0.4 V (gmid hv_nmos table)
Xmhbs sinkhb nref vss vss sg13_lv_nmos w=20u l=0.5u ng=2  ; 0.2 mA, enough for the hold pair base current

* data pair, five instances a side
* Each instance has its own 250 ohm, 50 ohm a side, so 4 mA switches fully at 0.4 V
* input and the middle level stays linear.
Xqdp1 cn basep emitp1 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdp2 cn basep emitp2 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdp3 cn basep emitp3 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdp4 cn basep emitp4 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdp5 cn basep emitp5 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdn1 cp basen emitn1 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdn2 cp basen emitn2 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdn3 cp basen emitn3 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdn4 cp basen emitn4 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqdn5 cp basen emitn5 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xrdp1 emitp1 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdp2 emitp2 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdp3 emitp3 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdp4 emitp4 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdp5 emitp5 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdn1 emitn1 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdn2 emitn2 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdn3 emitn3 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdn4 emitn4 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration
Xrdn5 emitn5 datatail vss rppd w=2u l=1.65u  ; 250 ohm degeneration

* hold pair, three instances a side into the loads and the rest into the rail
* Each load then carries 1.2 mA, so both drive lines and the switch emitters sit where they
* sit on average in data, and the uncascoded mod DAC sinks its data current while held.
Xqhp1 cp holdbase holdp1 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhp2 cp holdbase holdp2 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhp3 cp holdbase holdp3 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhp4 rail holdbase holdp4 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhp5 rail holdbase holdp5 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhn1 cn holdbase holdn1 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhn2 cn holdbase holdn2 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhn3 cn holdbase holdn3 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhn4 rail holdbase holdn4 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xqhn5 rail holdbase holdn5 vss npn13G2 Nx=1  ; 0.4 mA each, matched by count
Xrhp1 holdp1 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhp2 holdp2 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhp3 holdp3 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhp4 holdp4 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhp5 holdp5 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhn1 holdn1 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhn2 holdn2 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhn3 holdn3 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhn4 holdn4 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching
Xrhn5 holdn5 holdtail vss rppd w=2u l=1.65u  ; 250 ohm, split set by resistor matching

* loads to a ground-referenced rail
Xrlp rail cp vss rppd w=8u l=1.65u  ; 62.5 ohm, 0.25 V differential drive at 4 mA
Xrln rail cn vss rppd w=8u l=1.65u  ; 62.5 ohm, 0.25 V differential drive at 4 mA

* rail shunt, about 2.5 Vbe above vss
* The rail sits two Vbe and 0.45 V above ground, so the drive common mode is one Vbe
* above the switch emitters whatever vdd does.
Xqdrop rail rail raildrop vss npn13G2 Nx=2  ; takes one Vbe, so the shunt Vce stays under 1.6 V
Xqrail raildrop railbase shuntfoot vss npn13G2 Nx=2  ; about 2.5 mA of shunt current, 1.2 mA per emitter like the switches (npn13g2 table)
Xrupper rail railbase vss rppd w=1u l=21.6u  ; 5.6 kohm, sets the multiple with the foot switch's 20 mV
Xrlower railbase shuntfoot vss rppd w=1u l=13.6u  ; 3.6 kohm, 0.25 mA divider

* The shunt opens in power-down. Otherwise the followed inputs, which sit near vdd, forward-bias
* the pairs' collector junctions into the rail and the shunt carries them to ground.
Xmshunt shuntfoot pdbh vss vss sg13_hv_nmos w=200u l=0.45u ng=10  ; about 8 ohm at vdd-level gate, 20 mV at 2.7 mA
Xcrail rail vdd cap_cmim w=30u l=30u  ; keeps the rail quiet, tied to vdd so the rail rises with vdd at power-up

* rail feed, a PMOS mirror from vdd
* The feed PMOS works down to 0.15 V of Vds at slow_cold, so it is wide and short.
Xmfsink feedsink nref vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; 1 mA reference, charges the 2 pF feed gate line in about 1 ns
Xmfcas feedgate vlogic feedsink vss sg13_hv_nmos w=200u l=0.45u  ; 5 uA/um, leaves the LV cell 0.35 V (gmid hv_nmos table)
Xmfdiode feedgate feedgate vdd vdd sg13_lv_pmos w=125u l=0.13u ng=5  ; 8 uA/um at Vgs 0.55 V (gmid lv_pmos table)
Xmfeed rail feedgate vdd vdd sg13_lv_pmos w=875u l=0.13u ng=35  ; 7 mA into the rail
Xmfoff feedgate pdbh vdd vdd sg13_hv_pmos w=1u l=0.45u  ; turns the feed off in power-down

* emitter followers, five instances a side
Xqfp1 vdd cp drvp vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfp2 vdd cp drvp vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfp3 vdd cp drvp vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfp4 vdd cp drvp vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfp5 vdd cp drvp vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfn1 vdd cn drvn vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfn2 vdd cn drvn vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfn3 vdd cn drvn vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfn4 vdd cn drvn vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)
Xqfn5 vdd cn drvn vss npn13G2 Nx=1  ; 1 mA each, fT 372 GHz (npn13g2 table)

* follower sinks
Xmcasp drvp vlogic sinkp vss sg13_lv_nmos w=60u l=0.13u  ; 85 uA/um at Vgs 0.7 V (gmid lv_nmos table)
Xmcasn drvn vlogic sinkn vss sg13_lv_nmos w=60u l=0.13u  ; 85 uA/um at Vgs 0.7 V (gmid lv_nmos table)
Xmsinkp sinkp nref vss vss sg13_lv_nmos w=500u l=0.5u ng=50  ; 5 mA
Xmsinkn sinkn nref vss vss sg13_lv_nmos w=500u l=0.5u ng=50  ; 5 mA

Xwires cp cn datatail holdtail drvp drvn basep basen followp follown vss predriver_wires
.ends predriver
