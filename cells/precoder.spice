* Precoder: data-gated clock and toggle flip-flop

.subckt precoder dp dn clkp clkn yp yn pd iref vdd vss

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

* gate, gp high while the clock is high and the bit is 0
* The clock-low path gets a cascode with its base at vdd. Without it the lower device
* sees two Vbe, 1.9 V at 0 C.
Xqgon gateupper clockshiftp gatetail vss npn13G2 Nx=1                      ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqgoff gateoff clockshiftn gatetail vss npn13G2 Nx=1                       ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqgcascode gp vdd gateoff vss npn13G2 Nx=1                                 ; 2 mA, holds the lower Vce near 1 V like its partner
Xqgzero gn dn gateupper vss npn13G2 Nx=1                                   ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqgone gp dp gateupper vss npn13G2 Nx=1                                    ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrgp vdd gp vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xrgn vdd gn vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xmgtail gatetail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20              ; 2 mA, 20 units

* gated clock level shift
Xqgfp vdd gp gateshiftp vss npn13G2 Nx=1                                   ; 0.5 mA follower, shifts the lower pairs one Vbe
Xqgfn vdd gn gateshiftn vss npn13G2 Nx=1                                   ; 0.5 mA follower, shifts the lower pairs one Vbe
Xrgfp gateshiftp gatesinkp vss rppd w=1u l=4.35u                           ; 0.6 V drop keeps the sink under 1.2 V
Xrgfn gateshiftn gatesinkn vss rppd w=1u l=4.35u                           ; 0.6 V drop keeps the sink under 1.2 V
Xmgfp gatesinkp bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                 ; 0.5 mA, 5 units
Xmgfn gatesinkn bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                 ; 0.5 mA, 5 units

* master latch, transparent while gp is low, takes the inverted output
Xqmt mastertrack gateshiftn mastertail vss npn13G2 Nx=1                    ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqmh masterhold gateshiftp mastertail vss npn13G2 Nx=1                     ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqmdp mastern yn mastertrack vss npn13G2 Nx=1                              ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqmdn masterp yp mastertrack vss npn13G2 Nx=1                              ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqmhp mastern masterp masterhold vss npn13G2 Nx=1                          ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqmhn masterp mastern masterhold vss npn13G2 Nx=1                          ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrmp vdd masterp vss rppd w=4u l=2.04u                                     ; 150 ohm, 300 mV at 2 mA
Xrmn vdd mastern vss rppd w=4u l=2.04u                                     ; 150 ohm, 300 mV at 2 mA
Xmmtail mastertail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20            ; 2 mA, 20 units

* slave latch, transparent while gp is high
Xqst slavetrack gateshiftp slavetail vss npn13G2 Nx=1                      ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqsh slavehold gateshiftn slavetail vss npn13G2 Nx=1                       ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqsdp yn masterp slavetrack vss npn13G2 Nx=1                               ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqsdn yp mastern slavetrack vss npn13G2 Nx=1                               ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqshp yn yp slavehold vss npn13G2 Nx=1                                     ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqshn yp yn slavehold vss npn13G2 Nx=1                                     ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrsp vdd yp vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xrsn vdd yn vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xmstail slavetail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20             ; 2 mA, 20 units

Xwires clockshiftp clockshiftn gateupper gateoff gatetail gp gn gateshiftp gateshiftn
+ mastertrack masterhold mastertail masterp mastern slavetrack slavehold slavetail yp yn vss
+ precoder_wires
.ends precoder
