* Calibration comparator: rppd sense dividers, HBT preamplifier, CML latch and CMOS output latch

.subckt comparator sense ref clk cmp pd iref vlogic vdd vss

* power-down level shift
Xpdinv pdb pd vlogic vss sg13g2_inv_1                                       ; stdcell, drives only gates
Xlsn1 on_hv pd vss vss sg13_hv_nmos w=2u l=0.45u                           ; 7x the pull-up strength at vlogic 1.14 V
Xlsn2 off_hv pdb vss vss sg13_hv_nmos w=2u l=0.45u                         ; 7x the pull-up strength at vlogic 1.14 V
Xlsp2 off_hv on_hv vdd vdd sg13_hv_pmos w=0.3u l=2u                        ; weak keeper, loses to the NMOS
* on_hv is driven from off_hv by an inverter on vdd. With only a keeper it rose too slowly
* after en, and the starved HBTs stopped the wake-up transient.
Xonp on_hv off_hv vdd vdd sg13_hv_pmos w=2u l=0.45u                        ; raises the iref switch gates within 1 ns
Xonn on_hv off_hv vss vss sg13_hv_nmos w=1u l=0.45u                        ; holds on_hv low in pd with Xlsn1

* reference mirror
Xiswitch iref on_hv bias vss sg13_hv_nmos w=10u l=0.45u                    ; opens iref in pd, 30 mV drop at 100 uA
Xidiode bias bias vss vss sg13_hv_nmos w=20u l=1u                          ; 100 uA at 0.93 V, 0.2 V overdrive
Xioff bias pd vss vss sg13_lv_nmos w=1u l=0.13u                            ; clamps the mirror gate in pd

* matched dividers
* Both dividers give 0.60 of their input, so the taps sit at 1.3 to 1.9 V over the search range
* and the cascoded pair keeps its collector junctions reverse biased at the top of it.
* 36 kohm in all rather than 50 kohm brings the tap time constant under 1 ns. The price is
* 1.5 mV of loading error when the back-termination sits at 70 ohm against the 50 ohm reference.
Xrsensetop sense tapsense vss rppd w=2.2u l=122u                           ; 14.4 kohm, 268 um2 for about 0.1 % mismatch
Xrsensebottom tapsense lowsense vss rppd w=2.2u l=183u                     ; 21.6 kohm, ratio 0.60
Xdsense lowsense on_hv vss vss sg13_hv_nmos w=10u l=0.45u                  ; 0.2 kohm on, 1 % of the bottom leg
Xrreftop ref tapref vss rppd w=2.2u l=122u                                 ; 14.4 kohm, matches the sense leg
Xrrefbottom tapref lowref vss rppd w=2.2u l=183u                           ; 21.6 kohm, ratio 0.60
Xdref lowref on_hv vss vss sg13_hv_nmos w=10u l=0.45u                      ; 0.2 kohm on, matches the sense switch

* switched load rail
* The CML loads hang from a rail that opens in pd. Otherwise the taps rise to vcc with the
* arms and forward-bias the collector junctions into vdd, an estimated 10 uA a side at 100 C.
Xrail rail off_hv vdd vdd sg13_hv_pmos w=20u l=0.45u                       ; 75 mV drop at 0.22 mA

* preamplifier
* Ten separate instances a side, because the kit draws HBT mismatch per instance.
Xqs1 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10, 5 uA each, 1.45 mV pair sigma at 100 C
Xqs2 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs3 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs4 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs5 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs6 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs7 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs8 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs9 cascm tapsense preemitter vss npn13G2 Nx=1                              ; 1 of 10
Xqs10 cascm tapsense preemitter vss npn13G2 Nx=1                             ; 1 of 10
Xqr1 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10, mirrors the sense side
Xqr2 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr3 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr4 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr5 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr6 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr7 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr8 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr9 cascp tapref preemitter vss npn13G2 Nx=1                                ; 1 of 10
Xqr10 cascp tapref preemitter vss npn13G2 Nx=1                               ; 1 of 10
* The cascodes keep the collector swing off the pair, whose Miller load slowed the taps to 3 ns.
Xcascm prem rail cascm vss npn13G2 Nx=1                                     ; 50 uA, base on the rail
Xcascp prep rail cascp vss npn13G2 Nx=1                                     ; 50 uA, base on the rail
Xrpp rail prep vss rppd w=1u l=23u                                          ; 6 kohm, gain about 11 at 50 uA a side
Xrpm rail prem vss rppd w=1u l=23u                                          ; 6 kohm, gain about 11 at 50 uA a side
Xpretail preemitter bias vss vss sg13_hv_nmos w=20u l=1u                    ; 100 uA, 1:1 with the diode

* clocked latch, tracks while clk is high
Xclkinv clkb clk vlogic vss sg13g2_inv_1                                    ; stdcell, drives one switch gate
Xqt1 latm prep tracke vss npn13G2 Nx=1                                      ; 100 uA peak, well below peak fT current
Xqt2 latp prem tracke vss npn13G2 Nx=1                                      ; 100 uA peak
Xql1 latm latp holde vss npn13G2 Nx=1                                       ; cross-coupled, loop gain about 7
Xql2 latp latm holde vss npn13G2 Nx=1                                       ; cross-coupled, loop gain about 7
Xrlp rail latp vss rppd w=1u l=15.4u                                        ; 4 kohm, 0.4 V swing at 100 uA
Xrlm rail latm vss rppd w=1u l=15.4u                                        ; 4 kohm, 0.4 V swing at 100 uA
* LV switches because an HV gate at vlogic has too little overdrive. Their drains stay near 1.3 V.
Xcktrack tracke clk latchtail vss sg13_lv_nmos w=4u l=0.13u                 ; 0.4 V overdrive at vlogic 1.14 V
Xckhold holde clkb latchtail vss sg13_lv_nmos w=4u l=0.13u                  ; 0.4 V overdrive at vlogic 1.14 V
* The emitter node of the pair whose switch is off would float, and the self-heated HBT
* model fails near zero current, so each keeps about 1 uA.
Xbleedt tracke bias vss vss sg13_hv_nmos w=0.3u l=1.5u                      ; 1 uA, 1:100 of the diode
Xbleedh holde bias vss vss sg13_hv_nmos w=0.3u l=1.5u                       ; 1 uA, 1:100 of the diode
Xlatchtail latchtail bias vss vss sg13_hv_nmos w=20u l=1u                   ; 100 uA, 1:1 with the diode

* emitter followers
Xefp rail latp followp vss npn13G2 Nx=1                                     ; 10 uA, shifts the latch down one Vbe
Xefm rail latm followm vss npn13G2 Nx=1                                     ; 10 uA
Xsinkp followp bias vss vss sg13_hv_nmos w=2u l=1u                          ; 10 uA, 1:10 of the diode
Xsinkm followm bias vss vss sg13_hv_nmos w=2u l=1u                          ; 10 uA
* The followers keep about 5 uA through rhigh, because the HBT model stalls the transient
* when its self-heating sees zero current. The rail is switched off in pd, so they draw nothing then.
Xkeepp followp vss vss rhigh w=0.5u l=77u                                   ; about 200 kohm, a few uA
Xkeepm followm vss vss rhigh w=0.5u l=77u                                   ; about 200 kohm, a few uA

* CML to CMOS
Xcnp drainp followp convtail vss sg13_hv_nmos w=4u l=1u                     ; 20 uA pair, switches fully with 0.4 V input
Xcnm drainm followm convtail vss sg13_hv_nmos w=4u l=1u                     ; 20 uA pair
Xconvtail convtail bias vss vss sg13_hv_nmos w=4u l=1u                      ; 20 uA, 1:5 of the diode
Xcpp drainp drainp vdd vdd sg13_hv_pmos w=4u l=1u                           ; diode load at 20 uA
Xcpm drainm drainm vdd vdd sg13_hv_pmos w=4u l=1u                           ; diode load at 20 uA
Xcpp2 copyp drainp vdd vdd sg13_hv_pmos w=4u l=1u                           ; 1:1 copy of the p branch
Xcpm2 copym drainm vdd vdd sg13_hv_pmos w=4u l=1u                           ; 1:1 copy of the m branch
Xcdp copyp copyp vss vss sg13_hv_nmos w=4u l=1u                             ; diode at 20 uA
Xcdm copym copym vss vss sg13_hv_nmos w=4u l=1u                             ; diode at 20 uA
Xcup upper copyp vss vss sg13_hv_nmos w=4u l=1u                             ; p current into the vlogic mirror
Xcpu upper upper vlogic vlogic sg13_lv_pmos w=2u l=0.5u                     ; diode at 20 uA on vlogic
Xcpo decision upper vlogic vlogic sg13_lv_pmos w=2u l=0.5u                  ; pull-up, p current
Xcno decision copym vss vss sg13_hv_nmos w=4u l=1u                          ; pull-down, m current
Xdecoff decision pd vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; holds decision low in pd

* output latch, transparent while clk is low
Xdecbuf decisionbuf decision vlogic vss sg13g2_buf_1                        ; stdcell, sharpens the 20 uA edges
Xhold cmp decisionbuf clk pdb vlogic vss sg13g2_dllrq_1                    ; stdcell, clears cmp in pd

Xwires tapsense tapref cascp cascm prep prem tracke holde latp latm followp followm decision vss comparator_wires
.ends comparator
