* Bench fixture: reference mirror and EAM arms

* iref mirror on vdd. The master branch stands for the reference generator outside the IP
* and has its own rail, so each supply current counts the seven copies the channel draws.
.subckt bench_iref o0 o1 o2 o3 o4 o5 o6 vdd vmaster vss
iref master vss dc 100u
xmaster master master vmaster vmaster sg13_hv_pmos w=8u l=2u
xcopy0 o0 master vdd vdd sg13_hv_pmos w=8u l=2u
xcopy1 o1 master vdd vdd sg13_hv_pmos w=8u l=2u
xcopy2 o2 master vdd vdd sg13_hv_pmos w=8u l=2u
xcopy3 o3 master vdd vdd sg13_hv_pmos w=8u l=2u
xcopy4 o4 master vdd vdd sg13_hv_pmos w=8u l=2u
xcopy5 o5 master vdd vdd sg13_hv_pmos w=8u l=2u
xcopy6 o6 master vdd vdd sg13_hv_pmos w=8u l=2u
.ends bench_iref

* bond wire (0.2 nH, Q 10 at 12.5 GHz) and EAM arm, cathode at vcc
.subckt eam_arm pad junction vcc
lbond pad bond 0.2n
rbond bond wire 1.57
rseries wire junction 10
deam junction vcc eam_junction
.ends eam_arm

.model eam_junction d(is=1e-18 cjo=80f vj=0.8 m=0.5)
