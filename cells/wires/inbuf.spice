* Estimated wire loads of the input buffer

.subckt inbuf_wires datap datan datatail clkp clkn clocktail shiftp shiftn track hold
+ latchtail dp dn clockp clockn clocktailin vss
Xw1 datap vss cparasitic c=10f
Xw2 datan vss cparasitic c=10f
Xw3 datatail vss cparasitic c=5f
Xw4 clkp vss cparasitic c=15f
Xw5 clkn vss cparasitic c=15f
Xw6 clocktail vss cparasitic c=5f
Xw7 shiftp vss cparasitic c=10f
Xw8 shiftn vss cparasitic c=10f
Xw9 track vss cparasitic c=5f
Xw10 hold vss cparasitic c=5f
Xw11 latchtail vss cparasitic c=5f
Xw12 dp vss cparasitic c=10f
Xw13 dn vss cparasitic c=10f
Xw14 clockp vss cparasitic c=10f
Xw15 clockn vss cparasitic c=10f
Xw16 clocktailin vss cparasitic c=5f
.ends inbuf_wires
