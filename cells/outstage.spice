* Sugrix output stage

.subckt outstage_inv in out vlogic vss
Xp out in vlogic vlogic sg13_lv_pmos w=2u l=0.13u  ; static control line, minimum length
Xn out in vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
.ends outstage_inv

* Gate switch of one DAC cell group: the gate follows bias when on is high, else vss
.subckt outstage_gate bias on off gate vss
Xpass bias on gate vss sg13_lv_nmos w=2u l=0.13u  ; passes a 0.45 V bias with 0.7 V of drive, no DC current
Xdown gate off vss vss sg13_lv_nmos w=1u l=0.13u  ; holds the cell gates off
.ends outstage_gate

* vlogic to vcc level shifter, out follows in
* The latch pulls its low side down fast but lets the weak loads raise the other side
* slowly, so both outputs are buffered and wake-up only waits for a pull-down.
.subckt outstage_shift in inb out outb vcc vss
Xn1 low in vss vss sg13_hv_nmos w=4u l=0.45u  ; 130 uA at Vgs 1.14 V overrides the load (gmid hv_nmos table)
Xn2 high inb vss vss sg13_hv_nmos w=4u l=0.45u  ; 130 uA at Vgs 1.14 V overrides the load (gmid hv_nmos table)
Xp1 low high vcc vcc sg13_hv_pmos w=0.5u l=2u  ; weak cross-coupled load
Xp2 high low vcc vcc sg13_hv_pmos w=0.5u l=2u  ; weak cross-coupled load
Xpb outb high vcc vcc sg13_hv_pmos w=4u l=0.45u  ; drives the pd switches
Xnb outb high vss vss sg13_hv_nmos w=2u l=0.45u  ; drives the pd switches
Xpo out outb vcc vcc sg13_hv_pmos w=2u l=0.45u  ; spare polarity
Xno out outb vss vss sg13_hv_nmos w=1u l=0.45u  ; spare polarity
.ends outstage_shift

.subckt outstage drvp drvn outp outn mod0 mod1 mod2 mod3 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4
+ half pd iref vlogic vcc vss

* control inverters
Xipd pd pdb vlogic vss outstage_inv
Xim0 mod0 mod0b vlogic vss outstage_inv
Xim1 mod1 mod1b vlogic vss outstage_inv
Xim2 mod2 mod2b vlogic vss outstage_inv
Xim3 mod3 mod3b vlogic vss outstage_inv
Xip0 bp0 bp0b vlogic vss outstage_inv
Xip1 bp1 bp1b vlogic vss outstage_inv
Xip2 bp2 bp2b vlogic vss outstage_inv
Xip3 bp3 bp3b vlogic vss outstage_inv
Xip4 bp4 bp4b vlogic vss outstage_inv
Xin0 bn0 bn0b vlogic vss outstage_inv
Xin1 bn1 bn1b vlogic vss outstage_inv
Xin2 bn2 bn2b vlogic vss outstage_inv
Xin3 bn3 bn3b vlogic vss outstage_inv
Xin4 bn4 bn4b vlogic vss outstage_inv
Xihalf half halfb vlogic vss outstage_inv
Xshift pd pdb pdh pdbh vcc vss outstage_shift

* reference input
* iref alone would take about 100 ns to charge the 20 pF of DAC gates, so it is copied
* ten times through a PMOS mirror into a 1 mA reference that drives the gate line.
* The gate-drain resistors set each reference Vds near 0.3 V, the Vds of the mod DAC
* and of every cascoded cell, so the mirror ratios hold.
Xiref iref pdbh nsmall vss sg13_hv_nmos w=5u l=0.45u  ; opens iref in power-down, vcc-level gate
Xrsmall nsmall dsmall vss rppd w=1u l=5.9u  ; 1.6 kohm, 160 mV below the gate at 100 uA
Xmsmall dsmall nsmall vss vss sg13_lv_nmos w=10u l=0.5u  ; 10 uA/um, Vdsat 0.17 V at 0.5 um (gmid lv_nmos table)
Xmsoff nsmall pd vss vss sg13_lv_nmos w=1u l=0.13u  ; opens the small reference in power-down
Xmcopy scopy nsmall vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; 1 mA copy
Xmccopy pcopy vlogic scopy vss sg13_hv_nmos w=40u l=0.45u  ; keeps the LV copy below 1.2 V
Xmpdiode pcopy pcopy vcc vcc sg13_hv_pmos w=200u l=1u ng=2  ; 5 uA/um at 1 um (gmid hv_pmos table)
Xmpout nref pcopy vcc vcc sg13_hv_pmos w=200u l=1u ng=2  ; 1 mA into the gate line
Xmpoff pcopy pdbh vcc vcc sg13_hv_pmos w=1u l=0.45u  ; turns the PMOS mirror off in power-down
Xrref nref dref vss rppd w=10u l=5.9u  ; 160 ohm, 160 mV below the gate at 1 mA
Xmref dref nref vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; ten 100 uA cells
Xmoff nref pd vss vss sg13_lv_nmos w=4u l=0.13u  ; pulls every mirror gate low in power-down

* cascode gate bias for the DAC cells
Xmcsink scs nref vss vss sg13_lv_nmos w=50u l=0.5u ng=5  ; 0.5 mA, charges the cascode gates in a few ns
Xmccas pcas vlogic scs vss sg13_hv_nmos w=20u l=0.45u  ; keeps the LV cell below 1.2 V
Xmcdiode pcas pcas vcc vcc sg13_hv_pmos w=100u l=1u  ; 5 uA/um at 1 um (gmid hv_pmos table)
Xmcout vcas pcas vcc vcc sg13_hv_pmos w=100u l=1u  ; 1:1 copy into the bias resistor
Xmcoff pcas pdbh vcc vcc sg13_hv_pmos w=1u l=0.45u  ; turns the PMOS mirror off in power-down
Xrcas vcas vss vss rppd w=1u l=10.9u  ; 2.9 kohm, vcas near 1.45 V
Xccas vcas vss cap_cmim w=10u l=10u  ; quiet gate line for the DAC cascodes

* back-termination
Xrbtp vcc outp vss rsil w=20u l=141.7u  ; 50.0 ohm, 20 um wide for 33 mA
Xrbtn vcc outn vss rsil w=20u l=141.7u  ; 50.0 ohm, 20 um wide for 33 mA

* cascodes
Xqcp1 outp vbp xp vss npn13G2 Nx=4  ; three share up to 33 mA, 8 mA each near peak fT (npn13g2 table)
Xqcp2 outp vbp xp vss npn13G2 Nx=4  ; three share up to 33 mA, 8 mA each near peak fT (npn13g2 table)
Xqcp3 outp vbp xp vss npn13G2 Nx=4  ; three share up to 33 mA, 8 mA each near peak fT (npn13g2 table)
Xqcn1 outn vbn xn vss npn13G2 Nx=4  ; three share up to 33 mA, 8 mA each near peak fT (npn13g2 table)
Xqcn2 outn vbn xn vss npn13G2 Nx=4  ; three share up to 33 mA, 8 mA each near peak fT (npn13g2 table)
Xqcn3 outn vbn xn vss npn13G2 Nx=4  ; three share up to 33 mA, 8 mA each near peak fT (npn13g2 table)

* switch pair
* Five separate instances a side, because the kit draws mismatch per instance.
Xqsp1 xn drvp tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsp2 xn drvp tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsp3 xn drvp tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsp4 xn drvp tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsp5 xn drvp tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsn1 xp drvn tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsn2 xp drvn tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsn3 xp drvn tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsn4 xp drvn tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)
Xqsn5 xp drvn tail vss npn13G2 Nx=2  ; 3.2 mA each when on at typical, fT 408 GHz (npn13g2 table)

* modulation DAC, 100 uA cells at the switch emitters
Xgm0 nref mod0 mod0b gm0 vss outstage_gate
Xgm1 nref mod1 mod1b gm1 vss outstage_gate
Xgm2 nref mod2 mod2b gm2 vss outstage_gate
Xgm3 nref mod3 mod3b gm3 vss outstage_gate
Xmmod tail nref vss vss sg13_lv_nmos w=1050u l=0.5u ng=105  ; 10.5 mA at Vds 0.3 V, Vdsat 0.17 V (gmid lv_nmos table)
Xmm0 tail gm0 vss vss sg13_lv_nmos w=70u l=0.5u ng=7  ; 0.7 mA
Xmm1 tail gm1 vss vss sg13_lv_nmos w=140u l=0.5u ng=14  ; 1.4 mA
Xmm2 tail gm2 vss vss sg13_lv_nmos w=280u l=0.5u ng=28  ; 2.8 mA
Xmm3 tail gm3 vss vss sg13_lv_nmos w=560u l=0.5u ng=56  ; 5.6 mA

* bias DAC gates, shared by each arm and its replica
Xgp0 nref bp0 bp0b gp0 vss outstage_gate
Xgp1 nref bp1 bp1b gp1 vss outstage_gate
Xgp2 nref bp2 bp2b gp2 vss outstage_gate
Xgp3 nref bp3 bp3b gp3 vss outstage_gate
Xgp4 nref bp4 bp4b gp4 vss outstage_gate
Xgn0 nref bn0 bn0b gn0 vss outstage_gate
Xgn1 nref bn1 bn1b gn1 vss outstage_gate
Xgn2 nref bn2 bn2b gn2 vss outstage_gate
Xgn3 nref bn3 bn3b gn3 vss outstage_gate
Xgn4 nref bn4 bn4b gn4 vss outstage_gate
Xghalf nref half halfb ghalf vss outstage_gate

* bias DAC, outp arm
Xmbcp xp vcas sbp vss sg13_hv_nmos w=400u l=0.45u ng=20  ; 34 uA/um at Vgs 1.1 V for 12.9 mA (gmid hv_nmos table)
Xmbsp sbp nref vss vss sg13_lv_nmos w=30u l=0.5u ng=3  ; 0.3 mA standing
Xmbhp sbp ghalf vss vss sg13_lv_nmos w=20u l=0.5u ng=2  ; 0.2 mA half step
Xmbp0 sbp gp0 vss vss sg13_lv_nmos w=40u l=0.5u ng=4  ; 0.4 mA
Xmbp1 sbp gp1 vss vss sg13_lv_nmos w=80u l=0.5u ng=8  ; 0.8 mA
Xmbp2 sbp gp2 vss vss sg13_lv_nmos w=160u l=0.5u ng=16  ; 1.6 mA
Xmbp3 sbp gp3 vss vss sg13_lv_nmos w=320u l=0.5u ng=32  ; 3.2 mA
Xmbp4 sbp gp4 vss vss sg13_lv_nmos w=640u l=0.5u ng=64  ; 6.4 mA

* bias DAC, outn arm
Xmbcn xn vcas sbn vss sg13_hv_nmos w=400u l=0.45u ng=20  ; 34 uA/um at Vgs 1.1 V for 12.9 mA (gmid hv_nmos table)
Xmbsn sbn nref vss vss sg13_lv_nmos w=30u l=0.5u ng=3  ; 0.3 mA standing
Xmbhn sbn ghalf vss vss sg13_lv_nmos w=20u l=0.5u ng=2  ; 0.2 mA half step
Xmbn0 sbn gn0 vss vss sg13_lv_nmos w=40u l=0.5u ng=4  ; 0.4 mA
Xmbn1 sbn gn1 vss vss sg13_lv_nmos w=80u l=0.5u ng=8  ; 0.8 mA
Xmbn2 sbn gn2 vss vss sg13_lv_nmos w=160u l=0.5u ng=16  ; 1.6 mA
Xmbn3 sbn gn3 vss vss sg13_lv_nmos w=320u l=0.5u ng=32  ; 3.2 mA
Xmbn4 sbn gn4 vss vss sg13_lv_nmos w=640u l=0.5u ng=64  ; 6.4 mA

* cascode base generator, outp arm
* The replica is 7 x Rbt carrying 0.1 of the arm's bias current, so the base moves by
* 0.7 of the output's code shift. The offset cell sets the idle cascode Vce below 1.6 V
* at fast_cold and the loaded one above 0.5 V at slow_hot.
Xrrp vcc rrp vss rsil w=2u l=99.2u  ; 350 ohm, 7 x Rbt
Xmrcp rrp vcas srp vss sg13_hv_nmos w=40u l=0.45u ng=2  ; 1.4 mA at most, 35 uA/um (gmid hv_nmos table)
Xmrop srp nref vss vss sg13_lv_nmos w=10u l=0.5u ng=10  ; 0.1 mA offset, 35 mV at typical
Xmrsp srp nref vss vss sg13_lv_nmos w=3u l=0.5u ng=3  ; 0.1 x standing
Xmrhp srp ghalf vss vss sg13_lv_nmos w=2u l=0.5u ng=2  ; 0.1 x half step
Xmrp0 srp gp0 vss vss sg13_lv_nmos w=4u l=0.5u ng=4  ; 0.1 x bit 0
Xmrp1 srp gp1 vss vss sg13_lv_nmos w=8u l=0.5u ng=8  ; 0.1 x bit 1
Xmrp2 srp gp2 vss vss sg13_lv_nmos w=16u l=0.5u ng=16  ; 0.1 x bit 2
Xmrp3 srp gp3 vss vss sg13_lv_nmos w=32u l=0.5u ng=32  ; 0.1 x bit 3
Xmrp4 srp gp4 vss vss sg13_lv_nmos w=64u l=0.5u ng=64  ; 0.1 x bit 4
Xqbp vcc rrp vbp vss npn13G2 Nx=4  ; 0.1 mA per emitter keeps Vbe low for the idle arm (npn13g2 table)
Xmfcp vbp vlogic sfp vss sg13_hv_nmos w=20u l=0.45u  ; gate on vlogic, so the follower never waits for vcas at wake-up
Xmfsp sfp nref vss vss sg13_lv_nmos w=40u l=0.5u ng=4  ; 0.4 mA, so the follower keeps up when the replica steps down
Xcbp vbp vss cap_cmim w=8u l=8u  ; holds the base while the cascode current steps, to vss so the follower conducts from the first ns

* cascode base generator, outn arm
Xrrn vcc rrn vss rsil w=2u l=99.2u  ; 350 ohm, 7 x Rbt
Xmrcn rrn vcas srn vss sg13_hv_nmos w=40u l=0.45u ng=2  ; 1.4 mA at most, 35 uA/um (gmid hv_nmos table)
Xmron srn nref vss vss sg13_lv_nmos w=10u l=0.5u ng=10  ; 0.1 mA offset, 35 mV at typical
Xmrsn srn nref vss vss sg13_lv_nmos w=3u l=0.5u ng=3  ; 0.1 x standing
Xmrhn srn ghalf vss vss sg13_lv_nmos w=2u l=0.5u ng=2  ; 0.1 x half step
Xmrn0 srn gn0 vss vss sg13_lv_nmos w=4u l=0.5u ng=4  ; 0.1 x bit 0
Xmrn1 srn gn1 vss vss sg13_lv_nmos w=8u l=0.5u ng=8  ; 0.1 x bit 1
Xmrn2 srn gn2 vss vss sg13_lv_nmos w=16u l=0.5u ng=16  ; 0.1 x bit 2
Xmrn3 srn gn3 vss vss sg13_lv_nmos w=32u l=0.5u ng=32  ; 0.1 x bit 3
Xmrn4 srn gn4 vss vss sg13_lv_nmos w=64u l=0.5u ng=64  ; 0.1 x bit 4
Xqbn vcc rrn vbn vss npn13G2 Nx=4  ; 0.1 mA per emitter keeps Vbe low for the idle arm (npn13g2 table)
Xmfcn vbn vlogic sfn vss sg13_hv_nmos w=20u l=0.45u  ; gate on vlogic, so the follower never waits for vcas at wake-up
Xmfsn sfn nref vss vss sg13_lv_nmos w=40u l=0.5u ng=4  ; 0.4 mA, so the follower keeps up when the replica steps down
Xcbn vbn vss cap_cmim w=8u l=8u  ; holds the base while the cascode current steps, to vss so the follower conducts from the first ns

Xwires outp outn xp xn tail vbp vbn vss outstage_wires
.ends outstage
