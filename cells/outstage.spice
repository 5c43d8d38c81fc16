* Sugrix output stage

.subckt outstage_inv in out vlogic vss
Xp out in vlogic vlogic sg13_lv_pmos w=2u l=0.13u  ; static control line, minimum length
Xn out in vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
.ends outstage_inv

* half-step gate, halfb is low only while half is high and one of the arm's bias bits is set
.subckt outstage_halfgate half b0 b1 b2 b3 b4 halfb vlogic vss
Xp0 none1 b0 vlogic vlogic sg13_lv_pmos w=4u l=0.13u  ; static, series stack of five
Xp1 none2 b1 none1 vlogic sg13_lv_pmos w=4u l=0.13u  ; static, series stack of five
Xp2 none3 b2 none2 vlogic sg13_lv_pmos w=4u l=0.13u  ; static, series stack of five
Xp3 none4 b3 none3 vlogic sg13_lv_pmos w=4u l=0.13u  ; static, series stack of five
Xp4 none b4 none4 vlogic sg13_lv_pmos w=4u l=0.13u  ; static, series stack of five
Xn0 none b0 vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
Xn1 none b1 vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
Xn2 none b2 vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
Xn3 none b3 vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
Xn4 none b4 vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
Xpany any none vlogic vlogic sg13_lv_pmos w=2u l=0.13u  ; static control line, minimum length
Xnany any none vss vss sg13_lv_nmos w=1u l=0.13u  ; static control line, minimum length
Xphalf halfb half vlogic vlogic sg13_lv_pmos w=2u l=0.13u  ; static control line, minimum length
Xpgate halfb any vlogic vlogic sg13_lv_pmos w=2u l=0.13u  ; static control line, minimum length
Xnhalf halfb half stack vss sg13_lv_nmos w=2u l=0.13u  ; static control line, minimum length
Xngate stack any vss vss sg13_lv_nmos w=2u l=0.13u  ; static control line, minimum length
.ends outstage_halfgate

* switch driver, in is the inverted bit
.subckt outstage_drive in out vlogic vss
Xp out in vlogic vlogic sg13_lv_pmos w=16u l=0.13u  ; turns up to 1.5 pF of switch gates in 0.2 ns
Xn out in vss vss sg13_lv_nmos w=8u l=0.13u  ; turns up to 1.5 pF of switch gates in 0.2 ns
.ends outstage_drive

* vlogic to vcc level shifter, outb is the inverse of in
* The latch pulls its low side down fast but lets the weak loads raise the other side
* slowly, so outb is buffered from the side that is pulled down at wake-up.
.subckt outstage_shift in inb outb vcc vss
Xn1 low in vss vss sg13_hv_nmos w=4u l=0.45u  ; 130 uA at Vgs 1.14 V overrides the load (gmid hv_nmos table)
Xn2 high inb vss vss sg13_hv_nmos w=4u l=0.45u  ; 130 uA at Vgs 1.14 V overrides the load (gmid hv_nmos table)
Xp1 low high vcc vcc sg13_hv_pmos w=0.5u l=2u  ; weak cross-coupled load
Xp2 high low vcc vcc sg13_hv_pmos w=0.5u l=2u  ; weak cross-coupled load
Xpb outb high vcc vcc sg13_hv_pmos w=4u l=0.45u  ; drives the pd switches
Xnb outb high vss vss sg13_hv_nmos w=2u l=0.45u  ; drives the pd switches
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
Xshift pd pdb pdbh vcc vss outstage_shift

* switch drivers
Xdm0 mod0b mod0on vlogic vss outstage_drive
Xdm1 mod1b mod1on vlogic vss outstage_drive
Xdm2 mod2b mod2on vlogic vss outstage_drive
Xdm3 mod3b mod3on vlogic vss outstage_drive
Xdp0 bp0b bp0on vlogic vss outstage_drive
Xdp1 bp1b bp1on vlogic vss outstage_drive
Xdp2 bp2b bp2on vlogic vss outstage_drive
Xdp3 bp3b bp3on vlogic vss outstage_drive
Xdp4 bp4b bp4on vlogic vss outstage_drive
Xdn0 bn0b bn0on vlogic vss outstage_drive
Xdn1 bn1b bn1on vlogic vss outstage_drive
Xdn2 bn2b bn2on vlogic vss outstage_drive
Xdn3 bn3b bn3on vlogic vss outstage_drive
Xdn4 bn4b bn4on vlogic vss outstage_drive
Xgatep half bp0 bp1 bp2 bp3 bp4 halfbp vlogic vss outstage_halfgate
Xgaten half bn0 bn1 bn2 bn3 bn4 halfbn vlogic vss outstage_halfgate
Xdhalfp halfbp halfonp vlogic vss outstage_drive
Xdhalfn halfbn halfonn vlogic vss outstage_drive

* reference input
* iref enters a cascoded diode like its copy, so both sit at the same Vds at every corner.
* The diode is closed through an emitter follower to leave the cascode room, and the MIM
* capacitor on the follower's base makes that node the loop's dominant pole.
Xiref iref pdbh ntop vss sg13_hv_nmos w=5u l=0.45u  ; opens iref in power-down, vcc-level gate
Xctop ntop vss cap_cmim w=18u l=18u  ; 0.5 pF, loop crosses near 0.5 GHz against 4 GHz at nsmall
Xqentry vlogic ntop nsmall vss npn13G2 Nx=1  ; collector on vlogic keeps Vce near 0.75 V
Xrentry nsmall vss vss rppd w=1u l=7.8u  ; 2.1 kohm, 0.2 mA of follower current
Xmscas ntop vlogic dsmall vss sg13_hv_nmos w=20u l=0.45u  ; 5 uA/um like the copy's cascode
Xmsmall dsmall nsmall vss vss sg13_lv_nmos w=10u l=0.5u  ; 10 uA/um, Vdsat 0.18 V at 0.5 um (gmid lv_nmos table)
Xmsoff ntop pd vss vss sg13_lv_nmos w=1u l=0.13u  ; opens the small reference in power-down
Xmcopy scopy nsmall vss vss sg13_lv_nmos w=50u l=0.5u ng=5  ; 0.5 mA copy
Xmccopy pcopy vlogic scopy vss sg13_hv_nmos w=100u l=0.45u  ; 5 uA/um, Vgs 0.85 V leaves the LV copy 0.35 V (gmid hv_nmos table)
Xmpdiode pcopy pcopy vcc vcc sg13_hv_pmos w=100u l=1u  ; 5 uA/um at 1 um (gmid hv_pmos table)
Xmpoff pcopy pdbh vcc vcc sg13_hv_pmos w=1u l=0.45u  ; turns the PMOS mirror off in power-down

* reference that tracks the back-termination
* A copy of iref on rppd sets Vx = 0.45 V, and a follower puts Vx across 9 x Rbt of rsil, so
* the DAC currents scale as rppd over rsil and a code step moves the output by a nearly fixed
* voltage. Diode and follower run at 0.1 mA per emitter, so their Vbe cancel.
Xmpvx vxtop pcopy vcc vcc sg13_hv_pmos w=20u l=1u  ; 0.1 mA copy of iref
Xqvx vxtop vxtop vx vss npn13G2 Nx=1  ; 0.1 mA, Vce = Vbe
Xrvx vx vss vss rppd w=1u l=17.4u  ; 4.5 kohm, Vx = 0.45 V
Xqvf vfc vxtop vfe vss npn13G2 Nx=10  ; 0.1 mA per emitter like the diode
Xrvf vfe vss vss rsil w=2u l=127.6u  ; 450 ohm, 9 x Rbt
Xqvc pvt pvt vfc vss npn13G2 Nx=10  ; collector diode, keeps the follower's Vce near 0.9 V
Xmpvt pvt pvt vcc vcc sg13_hv_pmos w=200u l=1u  ; 5 uA/um at 1 um (gmid hv_pmos table)
Xmpout lift pvt vcc vcc sg13_hv_pmos w=200u l=1u ng=2  ; 1 mA into the reference diode
Xmpvoff pvt pdbh vcc vcc sg13_hv_pmos w=1u l=0.45u  ; turns the tracking mirror off in power-down
Xqlift lift lift gref vss npn13G2 Nx=4  ; 0.25 mA per emitter, Vce = Vbe
Xrref gref dref vss rppd w=10u l=5.9u  ; 160 ohm, 160 mV below the gate at 1 mA
Xmref dref gref vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; ten 100 uA cells
Xmgoff gref pd vss vss sg13_lv_nmos w=4u l=0.13u  ; pulls the diode gate low in power-down

* gate line follower
* The collector sits on vlogic to keep Vce near 0.8 V, and the follower's sink is a diode
* on nref itself, so its current density tracks the lifting HBT and nref equals gref.
Xqline vlogic lift nref vss npn13G2 Nx=8  ; 0.25 mA per emitter like the lifting HBT
Xrline nref dline vss rppd w=20u l=5.9u  ; 80 ohm, 160 mV below the gate at 2 mA
Xmline dline nref vss vss sg13_lv_nmos w=200u l=0.5u ng=20  ; 2 mA follower sink
Xmoff nref pd vss vss sg13_lv_nmos w=4u l=0.13u  ; pulls every mirror gate low in power-down

* cascode gate line for the DAC cells
* The stack ends in a replica of the reference diode that is forced to carry a fixed share of
* the reference current, so it settles at the reference diode's Vds. The HV diode and the
* HBT diode and the switch match the bit cascodes, their code switches and the follower, so
* every bit cell sits at that same Vds.
Xmcout casref pvt vcc vcc sg13_hv_pmos w=40u l=1u  ; 0.2 mA, a fifth of the reference current
Xqcd casref casref casmid vss npn13G2 Nx=1  ; 0.2 mA per emitter like the follower
Xmcdc casmid casmid casbot vss sg13_hv_nmos w=9u l=0.45u  ; same 22 uA/um as the DAC cascodes (gmid hv_nmos table)
Xmcsw casbot vlogic casrep vss sg13_lv_nmos w=10u l=0.13u  ; replica of the code switches, 20 uA/um
Xmcrep casrep nref vss vss sg13_lv_nmos w=20u l=0.5u ng=2  ; replica of the reference diode at 10 uA/um
Xrcf vcc cfc vss rppd w=4u l=10.4u  ; 700 ohm, keeps the follower Vce under 1.6 V at the high rails
Xccf cfc vss cap_cmim w=30u l=30u  ; supplies the follower while a bit cascode switches on
Xqcf cfc casref vcas vss npn13G2 Nx=5  ; 1 mA follower
Xmcfcas vcas vlogic scf vss sg13_hv_nmos w=200u l=0.45u  ; keeps the LV sink below 0.4 V
Xmcfsink scf nref vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; 1 mA follower sink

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
* Every DAC cell gate stays on nref and the codes switch the cell drains, so a code step
* draws no charge from the gate line and settles within a ns.
Xmmod tail nref vss vss sg13_lv_nmos w=1120u l=0.5u ng=112  ; 11.2 mA, covers the hot crossing's high rppd
Xmm0 dm0 nref vss vss sg13_lv_nmos w=56u l=0.5u ng=7  ; 0.56 mA, 3.6 % of mid-range
Xmm1 dm1 nref vss vss sg13_lv_nmos w=112u l=0.5u ng=14  ; 1.12 mA
Xmm2 dm2 nref vss vss sg13_lv_nmos w=224u l=0.5u ng=28  ; 2.24 mA
Xmm3 dm3 nref vss vss sg13_lv_nmos w=448u l=0.5u ng=56  ; 4.48 mA
Xsm0 tail mod0on dm0 vss sg13_lv_nmos w=28u l=0.13u  ; 20 uA/um, under 20 mV drop
Xsm1 tail mod1on dm1 vss sg13_lv_nmos w=56u l=0.13u  ; 20 uA/um, under 20 mV drop
Xsm2 tail mod2on dm2 vss sg13_lv_nmos w=112u l=0.13u  ; 20 uA/um, under 20 mV drop
Xsm3 tail mod3on dm3 vss sg13_lv_nmos w=224u l=0.13u  ; 20 uA/um, under 20 mV drop

* Each bit has its own cascode at the same current density, so every cell keeps the Vds
* of the reference diode whatever the code.
* bias DAC, outp arm
Xmbcps xp vcas cbps vss sg13_hv_nmos w=2.25u l=0.45u  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xmbsp cbps nref vss vss sg13_lv_nmos w=5u l=0.5u  ; 0.05 mA standing, keeps the floor below the lowest target
Xmbcph xp vcas cbph vss sg13_hv_nmos w=9u l=0.45u ng=1  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbph cbph halfonp dbph vss sg13_lv_nmos w=10u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbph dbph nref vss vss sg13_lv_nmos w=20u l=0.5u ng=2  ; 0.2 mA half step
Xmbcp0 xp vcas cbp0 vss sg13_hv_nmos w=18u l=0.45u ng=1  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbp0 cbp0 bp0on dbp0 vss sg13_lv_nmos w=20u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbp0 dbp0 nref vss vss sg13_lv_nmos w=40u l=0.5u ng=4  ; 0.4 mA
Xmbcp1 xp vcas cbp1 vss sg13_hv_nmos w=36u l=0.45u ng=2  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbp1 cbp1 bp1on dbp1 vss sg13_lv_nmos w=40u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbp1 dbp1 nref vss vss sg13_lv_nmos w=80u l=0.5u ng=8  ; 0.8 mA
Xmbcp2 xp vcas cbp2 vss sg13_hv_nmos w=72u l=0.45u ng=4  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbp2 cbp2 bp2on dbp2 vss sg13_lv_nmos w=80u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbp2 dbp2 nref vss vss sg13_lv_nmos w=160u l=0.5u ng=16  ; 1.6 mA
Xmbcp3 xp vcas cbp3 vss sg13_hv_nmos w=144u l=0.45u ng=8  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbp3 cbp3 bp3on dbp3 vss sg13_lv_nmos w=160u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbp3 dbp3 nref vss vss sg13_lv_nmos w=320u l=0.5u ng=32  ; 3.2 mA
Xmbcp4 xp vcas cbp4 vss sg13_hv_nmos w=288u l=0.45u ng=16  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbp4 cbp4 bp4on dbp4 vss sg13_lv_nmos w=320u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbp4 dbp4 nref vss vss sg13_lv_nmos w=640u l=0.5u ng=64  ; 6.4 mA

* bias DAC, outn arm
Xmbcns xn vcas cbns vss sg13_hv_nmos w=2.25u l=0.45u  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xmbsn cbns nref vss vss sg13_lv_nmos w=5u l=0.5u  ; 0.05 mA standing, keeps the floor below the lowest target
Xmbcnh xn vcas cbnh vss sg13_hv_nmos w=9u l=0.45u ng=1  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbnh cbnh halfonn dbnh vss sg13_lv_nmos w=10u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbnh dbnh nref vss vss sg13_lv_nmos w=20u l=0.5u ng=2  ; 0.2 mA half step
Xmbcn0 xn vcas cbn0 vss sg13_hv_nmos w=18u l=0.45u ng=1  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbn0 cbn0 bn0on dbn0 vss sg13_lv_nmos w=20u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbn0 dbn0 nref vss vss sg13_lv_nmos w=40u l=0.5u ng=4  ; 0.4 mA
Xmbcn1 xn vcas cbn1 vss sg13_hv_nmos w=36u l=0.45u ng=2  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbn1 cbn1 bn1on dbn1 vss sg13_lv_nmos w=40u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbn1 dbn1 nref vss vss sg13_lv_nmos w=80u l=0.5u ng=8  ; 0.8 mA
Xmbcn2 xn vcas cbn2 vss sg13_hv_nmos w=72u l=0.45u ng=4  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbn2 cbn2 bn2on dbn2 vss sg13_lv_nmos w=80u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbn2 dbn2 nref vss vss sg13_lv_nmos w=160u l=0.5u ng=16  ; 1.6 mA
Xmbcn3 xn vcas cbn3 vss sg13_hv_nmos w=144u l=0.45u ng=8  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbn3 cbn3 bn3on dbn3 vss sg13_lv_nmos w=160u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbn3 dbn3 nref vss vss sg13_lv_nmos w=320u l=0.5u ng=32  ; 3.2 mA
Xmbcn4 xn vcas cbn4 vss sg13_hv_nmos w=288u l=0.45u ng=16  ; 22 uA/um at Vgs 1.0 V (gmid hv_nmos table)
Xsbn4 cbn4 bn4on dbn4 vss sg13_lv_nmos w=320u l=0.13u  ; 20 uA/um, about 35 mV drop (gmid lv_nmos table)
Xmbn4 dbn4 nref vss vss sg13_lv_nmos w=640u l=0.5u ng=64  ; 6.4 mA

* cascode base generator, outp arm
* The replica is 9 x Rbt carrying 0.1 of the arm's bias current, so the base moves by
* 0.9 of the output's code shift. That keeps the loaded cascode above 0.5 V at code 31 at
* slow_hot, and the offset cell is only a keep-alive so the idle cascode stays under 1.6 V.
Xrrp vcc rrp vss rsil w=2u l=127.6u  ; 450 ohm, 9 x Rbt
Xmrcp rrp vcas srp vss sg13_hv_nmos w=64u l=0.45u ng=4  ; 1.4 mA at most, 22 uA/um keeps the cells out of triode (gmid hv_nmos table)
Xmrop srp nref vss vss sg13_lv_nmos w=1u l=0.5u  ; 0.01 mA offset, 3.5 mV at typical
Xmrsp srp nref vss vss sg13_lv_nmos w=0.5u l=0.5u  ; 0.1 x standing
Xmrhp drhp nref vss vss sg13_lv_nmos w=2u l=0.5u ng=2  ; 0.1 x half step
Xmrp0 drp0 nref vss vss sg13_lv_nmos w=4u l=0.5u ng=4  ; 0.1 x bit 0
Xmrp1 drp1 nref vss vss sg13_lv_nmos w=8u l=0.5u ng=8  ; 0.1 x bit 1
Xmrp2 drp2 nref vss vss sg13_lv_nmos w=16u l=0.5u ng=16  ; 0.1 x bit 2
Xmrp3 drp3 nref vss vss sg13_lv_nmos w=32u l=0.5u ng=32  ; 0.1 x bit 3
Xmrp4 drp4 nref vss vss sg13_lv_nmos w=64u l=0.5u ng=64  ; 0.1 x bit 4
Xsrhp srp halfonp drhp vss sg13_lv_nmos w=1u l=0.13u  ; 0.1 x half switch
Xsrp0 srp bp0on drp0 vss sg13_lv_nmos w=2u l=0.13u  ; 0.1 x bit 0 switch
Xsrp1 srp bp1on drp1 vss sg13_lv_nmos w=4u l=0.13u  ; 0.1 x bit 1 switch
Xsrp2 srp bp2on drp2 vss sg13_lv_nmos w=8u l=0.13u  ; 0.1 x bit 2 switch
Xsrp3 srp bp3on drp3 vss sg13_lv_nmos w=16u l=0.13u  ; 0.1 x bit 3 switch
Xsrp4 srp bp4on drp4 vss sg13_lv_nmos w=32u l=0.13u  ; 0.1 x bit 4 switch
Xqbp vcc rrp vbp vss npn13G2 Nx=10  ; 0.1 mA per emitter keeps Vbe low for the idle arm (npn13g2 table)
Xmfcp vbp vlogic sfp vss sg13_hv_nmos w=50u l=0.45u  ; gate on vlogic, so the follower never waits for vcas at wake-up
Xmfsp sfp nref vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; 1 mA, restores the base after the cascodes' base charge lands
Xcbp vbp vss cap_cmim w=36u l=36u  ; about 2 pF, to vss so the follower conducts from the first ns

* cascode base generator, outn arm
Xrrn vcc rrn vss rsil w=2u l=127.6u  ; 450 ohm, 9 x Rbt
Xmrcn rrn vcas srn vss sg13_hv_nmos w=64u l=0.45u ng=4  ; 1.4 mA at most, 22 uA/um keeps the cells out of triode (gmid hv_nmos table)
Xmron srn nref vss vss sg13_lv_nmos w=1u l=0.5u  ; 0.01 mA offset, 3.5 mV at typical
Xmrsn srn nref vss vss sg13_lv_nmos w=0.5u l=0.5u  ; 0.1 x standing
Xmrhn drhn nref vss vss sg13_lv_nmos w=2u l=0.5u ng=2  ; 0.1 x half step
Xmrn0 drn0 nref vss vss sg13_lv_nmos w=4u l=0.5u ng=4  ; 0.1 x bit 0
Xmrn1 drn1 nref vss vss sg13_lv_nmos w=8u l=0.5u ng=8  ; 0.1 x bit 1
Xmrn2 drn2 nref vss vss sg13_lv_nmos w=16u l=0.5u ng=16  ; 0.1 x bit 2
Xmrn3 drn3 nref vss vss sg13_lv_nmos w=32u l=0.5u ng=32  ; 0.1 x bit 3
Xmrn4 drn4 nref vss vss sg13_lv_nmos w=64u l=0.5u ng=64  ; 0.1 x bit 4
Xsrhn srn halfonn drhn vss sg13_lv_nmos w=1u l=0.13u  ; 0.1 x half switch
Xsrn0 srn bn0on drn0 vss sg13_lv_nmos w=2u l=0.13u  ; 0.1 x bit 0 switch
Xsrn1 srn bn1on drn1 vss sg13_lv_nmos w=4u l=0.13u  ; 0.1 x bit 1 switch
Xsrn2 srn bn2on drn2 vss sg13_lv_nmos w=8u l=0.13u  ; 0.1 x bit 2 switch
Xsrn3 srn bn3on drn3 vss sg13_lv_nmos w=16u l=0.13u  ; 0.1 x bit 3 switch
Xsrn4 srn bn4on drn4 vss sg13_lv_nmos w=32u l=0.13u  ; 0.1 x bit 4 switch
Xqbn vcc rrn vbn vss npn13G2 Nx=10  ; 0.1 mA per emitter keeps Vbe low for the idle arm (npn13g2 table)
Xmfcn vbn vlogic sfn vss sg13_hv_nmos w=50u l=0.45u  ; gate on vlogic, so the follower never waits for vcas at wake-up
Xmfsn sfn nref vss vss sg13_lv_nmos w=100u l=0.5u ng=10  ; 1 mA, restores the base after the cascodes' base charge lands
Xcbn vbn vss cap_cmim w=36u l=36u  ; about 2 pF, to vss so the follower conducts from the first ns

Xwires outp outn xp xn tail vbp vbn vss outstage_wires
.ends outstage
