* Encoder: clock-matched delay latches and the current-summing adder

.subckt encoder yp yn clkp clkn sp sn pd iref vdd vss

* power-down control
* The pull-up gate sits on pd, so it still leaks a little in pd. That is the
* cost of raising enable to vdd from a 1.2 V level with no vlogic pin.
Xenup enable pd vdd vdd sg13_hv_pmos w=0.3u l=5u                           ; 0.4 uA in pd at 100 C, enable up 9 ns after the rails
Xendown enable pd vss vss sg13_hv_nmos w=4u l=0.45u                        ; 30x the pull-up at pd 1.14 V

* reference mirror
Xiswitch iref enable bias vss sg13_hv_nmos w=4u l=0.45u                    ; opens iref in pd
Xidiode bias bias vss vss sg13_lv_nmos w=1.6u l=0.5u                       ; 100 uA unit, 1.6 um fingers in every mirror
Xioff bias pd vss vss sg13_lv_nmos w=4u l=0.13u                            ; clamps the mirror gate in pd

* clock level shift
Xqcfp vdd clkp clockshiftp vss npn13G2 Nx=1                                ; 0.5 mA follower, shifts the lower pair one Vbe
Xqcfn vdd clkn clockshiftn vss npn13G2 Nx=1                                ; 0.5 mA follower, shifts the lower pair one Vbe
Xrcfp clockshiftp clocksinkp vss rppd w=1u l=4.35u                         ; 0.6 V drop keeps the sink under 1.2 V
Xrcfn clockshiftn clocksinkn vss rppd w=1u l=4.35u                         ; 0.6 V drop keeps the sink under 1.2 V
Xmcfp clocksinkp bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                ; 0.5 mA, 5 units
Xmcfn clocksinkn bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                ; 0.5 mA, 5 units

* dummy gate
* A copy of the precoder gate with its bit held at 0, so gp follows the clock with
* the gated clock's delay. The held low input sits at vdd - 0.3 V like a CML low.
Xrheld vdd heldlow vss rppd w=1u l=11.3u                                   ; 3 kohm, 300 mV at 100 uA
Xmheld heldlow bias vss vss sg13_lv_nmos w=1.6u l=0.5u                     ; 100 uA, 1 unit
Xqgon gateupper clockshiftp gatetail vss npn13G2 Nx=1                      ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqgoff gateoff clockshiftn gatetail vss npn13G2 Nx=1                       ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqgcascode gp vdd gateoff vss npn13G2 Nx=1                                 ; 2 mA, holds the lower Vce near 1 V like its partner
Xqgzero gn vdd gateupper vss npn13G2 Nx=1                                  ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqgone gp heldlow gateupper vss npn13G2 Nx=1                               ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrgp vdd gp vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xrgn vdd gn vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xmgtail gatetail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20              ; 2 mA, 20 units

* delayed clock level shift
Xqgfp vdd gp gateshiftp vss npn13G2 Nx=1                                   ; 0.5 mA follower, shifts the lower pairs one Vbe
Xqgfn vdd gn gateshiftn vss npn13G2 Nx=1                                   ; 0.5 mA follower, shifts the lower pairs one Vbe
Xrgfp gateshiftp gatesinkp vss rppd w=1u l=4.35u                           ; 0.6 V drop keeps the sink under 1.2 V
Xrgfn gateshiftn gatesinkn vss rppd w=1u l=4.35u                           ; 0.6 V drop keeps the sink under 1.2 V
Xmgfp gatesinkp bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                 ; 0.5 mA, 5 units
Xmgfn gatesinkn bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                 ; 0.5 mA, 5 units

* latch A, transparent while gp is low
Xqat atrack gateshiftn atail vss npn13G2 Nx=1                              ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqah ahold gateshiftp atail vss npn13G2 Nx=1                               ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqadp an yp atrack vss npn13G2 Nx=1                                        ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqadn ap yn atrack vss npn13G2 Nx=1                                        ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqahp an ap ahold vss npn13G2 Nx=1                                         ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqahn ap an ahold vss npn13G2 Nx=1                                         ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrap vdd ap vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xran vdd an vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xmatail atail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20                 ; 2 mA, 20 units

* latch B, transparent while gp is high, same as the precoder's slave
Xqbt btrack gateshiftp btail vss npn13G2 Nx=1                              ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqbh bhold gateshiftn btail vss npn13G2 Nx=1                               ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqbdp delayn ap btrack vss npn13G2 Nx=1                                    ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqbdn delayp an btrack vss npn13G2 Nx=1                                    ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqbhp delayn delayp bhold vss npn13G2 Nx=1                                 ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqbhn delayp delayn bhold vss npn13G2 Nx=1                                 ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrbp vdd delayp vss rppd w=4u l=2.04u                                      ; 150 ohm, 300 mV at 2 mA
Xrbn vdd delayn vss rppd w=4u l=2.04u                                      ; 150 ohm, 300 mV at 2 mA
Xmbtail btail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20                 ; 2 mA, 20 units

* adder input level shift
* Both inputs go through the same follower, so their skew is the skew of y and latch B.
Xqfyp vdd yp shiftyp vss npn13G2 Nx=1                                      ; 1 mA follower for five adder bases
Xqfyn vdd yn shiftyn vss npn13G2 Nx=1                                      ; 1 mA follower for five adder bases
Xqfdp vdd delayp shiftdp vss npn13G2 Nx=1                                  ; 1 mA follower for five adder bases
Xqfdn vdd delayn shiftdn vss npn13G2 Nx=1                                  ; 1 mA follower for five adder bases
Xrfyp shiftyp sinkyp vss rppd w=2u l=4.35u                                 ; 0.6 V drop keeps the sink under 1.2 V
Xrfyn shiftyn sinkyn vss rppd w=2u l=4.35u                                 ; 0.6 V drop keeps the sink under 1.2 V
Xrfdp shiftdp sinkdp vss rppd w=2u l=4.35u                                 ; 0.6 V drop keeps the sink under 1.2 V
Xrfdn shiftdn sinkdn vss rppd w=2u l=4.35u                                 ; 0.6 V drop keeps the sink under 1.2 V
Xmfyp sinkyp bias vss vss sg13_lv_nmos w=16u l=0.5u ng=10                  ; 1 mA, 10 units
Xmfyn sinkyn bias vss vss sg13_lv_nmos w=16u l=0.5u ng=10                  ; 1 mA, 10 units
Xmfdp sinkdp bias vss vss sg13_lv_nmos w=16u l=0.5u ng=10                  ; 1 mA, 10 units
Xmfdn sinkdn bias vss vss sg13_lv_nmos w=16u l=0.5u ng=10                  ; 1 mA, 10 units

* adder
* A cascode with its base at vdd - 0.2 V sits between the pairs and the loads. It keeps
* the off devices at about one Vbe where they would see two, 1.9 V at 0 C, and keeps the
* outer level out of saturation.
* Each pair is drawn as five separate instances a side and each tail as five separate
* sinks, because the kit draws mismatch per instance and the pair offsets move the
* middle level.
Xqa1p1 sumn shiftyp addtail1 vss npn13G2 Nx=1                              ; 0.6 mA, 1 of 5, fT near 300 GHz (npn13g2 table)
Xqa1p2 sumn shiftyp addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1p3 sumn shiftyp addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1p4 sumn shiftyp addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1p5 sumn shiftyp addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1n1 sump shiftyn addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1n2 sump shiftyn addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1n3 sump shiftyn addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1n4 sump shiftyn addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xqa1n5 sump shiftyn addtail1 vss npn13G2 Nx=1                              ; 1 of 5
Xma1t1 addtail1 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 0.6 mA, 6 units, 1 of 5 for tail matching
Xma1t2 addtail1 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xma1t3 addtail1 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xma1t4 addtail1 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xma1t5 addtail1 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xqa2p1 sumn shiftdp addtail2 vss npn13G2 Nx=1                              ; 0.6 mA, 1 of 5, fT near 300 GHz (npn13g2 table)
Xqa2p2 sumn shiftdp addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2p3 sumn shiftdp addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2p4 sumn shiftdp addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2p5 sumn shiftdp addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2n1 sump shiftdn addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2n2 sump shiftdn addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2n3 sump shiftdn addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2n4 sump shiftdn addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xqa2n5 sump shiftdn addtail2 vss npn13G2 Nx=1                              ; 1 of 5
Xma2t1 addtail2 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 0.6 mA, 6 units, 1 of 5 for tail matching
Xma2t2 addtail2 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xma2t3 addtail2 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xma2t4 addtail2 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xma2t5 addtail2 bias vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6               ; 1 of 5
Xqcascodep sp cascodebase sump vss npn13G2 Nx=4                            ; up to 6 mA, Nx=4 halves the output capacitance of ten Nx=1
Xqcascoden sn cascodebase sumn vss npn13G2 Nx=4                            ; up to 6 mA, Nx=4 halves the output capacitance of ten Nx=1
Xrcascode vdd cascodebase vss rppd w=2u l=7.42u                            ; 1 kohm, 200 mV at 200 uA, low enough to need no bypass
Xmcascode cascodebase bias vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2         ; 200 uA, 2 units
Xrsp vdd sp vss rppd w=12u l=2.81u                                         ; 66.7 ohm, 200 mV a step at 3 mA a pair
Xrsn vdd sn vss rppd w=12u l=2.81u                                         ; 66.7 ohm, 200 mV a step at 3 mA a pair

Xwires clockshiftp clockshiftn gateupper gateoff gatetail gp gn gateshiftp gateshiftn
+ atrack ahold atail ap an btrack bhold btail delayp delayn shiftyp shiftyn shiftdp shiftdn
+ addtail1 addtail2 sump sumn sp sn vss encoder_wires
.ends encoder
