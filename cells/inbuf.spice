* Input buffer: terminated data and clock receivers and the retiming latch

.subckt inbuf dinp dinn clkinp clkinn dp dn clkp clkn pd iref vdd vss

* power-down control
* The pull-up gate sits on pd, so it still leaks a little in pd. That is the
* cost of raising enable to vdd from a 1.2 V level with no vlogic pin.
Xenup enable pd vdd vdd sg13_hv_pmos w=0.3u l=5u                           ; 0.4 uA in pd at 100 C, enable up 9 ns after the rails
Xendown enable pd vss vss sg13_hv_nmos w=4u l=0.45u                        ; 30x the pull-up at pd 1.14 V

* reference mirror
Xiswitch iref enable bias vss sg13_hv_nmos w=4u l=0.45u                    ; opens iref in pd
Xidiode bias bias vss vss sg13_lv_nmos w=1.6u l=0.5u                       ; 100 uA unit, 1.6 um fingers in every mirror
Xioff bias pd vss vss sg13_lv_nmos w=4u l=0.13u                            ; clamps the mirror gate in pd

* terminations
Xrtdp dinp datacommon vss rsil w=2u l=13u                                  ; 50 ohm half of 100 ohm
Xrtdn dinn datacommon vss rsil w=2u l=13u                                  ; 50 ohm half of 100 ohm
Xctd datacommon vss cap_cmim w=20u l=20u                                   ; 0.6 pF, 21 ohm at 12.5 GHz for the common mode
Xrtcp clkinp clockcommon vss rsil w=2u l=13u                               ; 50 ohm half of 100 ohm
Xrtcn clkinn clockcommon vss rsil w=2u l=13u                               ; 50 ohm half of 100 ohm
Xctc clockcommon vss cap_cmim w=20u l=20u                                  ; 0.6 pF, 21 ohm at 12.5 GHz for the common mode

* data receiver
Xqdp datan dinp datatail vss npn13G2 Nx=1                                  ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqdn datap dinn datatail vss npn13G2 Nx=1                                  ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrdp vdd datap vss rppd w=4u l=2.04u                                       ; 150 ohm, 300 mV at 2 mA
Xrdn vdd datan vss rppd w=4u l=2.04u                                       ; 150 ohm, 300 mV at 2 mA
Xrdtail datatail datasink vss rppd w=4u l=2.04u                            ; 0.3 V drop keeps the sink under 1.2 V
Xmdtail datasink bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20              ; 2 mA, 20 units

* clock receiver
* The terminated input gives only 150 mV a side, which leaves a 4 mA pair part switched
* at 25 GHz, so a 2 mA stage amplifies first.
Xqap clockn clkinp clocktailin vss npn13G2 Nx=1                            ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqan clockp clkinn clocktailin vss npn13G2 Nx=1                            ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrap vdd clockp vss rppd w=4u l=2.04u                                      ; 150 ohm, 300 mV at 2 mA
Xran vdd clockn vss rppd w=4u l=2.04u                                      ; 150 ohm, 300 mV at 2 mA
Xratail clocktailin clocksinkin vss rppd w=4u l=2.04u                      ; 0.3 V drop keeps the sink under 1.2 V
Xmatail clocksinkin bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20           ; 2 mA, 20 units

Xqcp clkn clockp clocktail vss npn13G2 Nx=2                                ; 4 mA, near peak fT for Nx=2 (npn13g2 table)
Xqcn clkp clockn clocktail vss npn13G2 Nx=2                                ; 4 mA, near peak fT for Nx=2 (npn13g2 table)
Xrcp vdd clkp vss rppd w=8u l=2.04u                                        ; 75 ohm, 300 mV at 4 mA
Xrcn vdd clkn vss rppd w=8u l=2.04u                                        ; 75 ohm, 300 mV at 4 mA
Xrctail clocktail clocksink vss rppd w=8u l=4.35u                          ; 0.6 V drop keeps the sink under 1.2 V
Xmctail clocksink bias vss vss sg13_lv_nmos w=64u l=0.5u ng=40             ; 4 mA, 40 units

* clock level shift
Xqfp vdd clkp shiftp vss npn13G2 Nx=1                                      ; 0.5 mA follower, shifts the lower pair one Vbe
Xqfn vdd clkn shiftn vss npn13G2 Nx=1                                      ; 0.5 mA follower, shifts the lower pair one Vbe
Xrfp shiftp sinkp vss rppd w=1u l=4.35u                                    ; 0.6 V drop keeps the sink under 1.2 V
Xrfn shiftn sinkn vss rppd w=1u l=4.35u                                    ; 0.6 V drop keeps the sink under 1.2 V
Xmfp sinkp bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                      ; 0.5 mA, 5 units
Xmfn sinkn bias vss vss sg13_lv_nmos w=8u l=0.5u ng=5                      ; 0.5 mA, 5 units

* retiming latch, transparent while the clock is low
Xqlt track shiftn latchtail vss npn13G2 Nx=1                               ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqlh hold shiftp latchtail vss npn13G2 Nx=1                                ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqlp dn datap track vss npn13G2 Nx=1                                       ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqln dp datan track vss npn13G2 Nx=1                                       ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqhp dn dp hold vss npn13G2 Nx=1                                           ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xqhn dp dn hold vss npn13G2 Nx=1                                           ; 2 mA, near peak fT for Nx=1 (npn13g2 table)
Xrlp vdd dp vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xrln vdd dn vss rppd w=4u l=2.04u                                          ; 150 ohm, 300 mV at 2 mA
Xmltail latchtail bias vss vss sg13_lv_nmos w=32u l=0.5u ng=20             ; 2 mA, 20 units

Xwires datap datan datatail clkp clkn clocktail shiftp shiftn track hold latchtail dp dn
+ clockp clockn clocktailin vss inbuf_wires
.ends inbuf
