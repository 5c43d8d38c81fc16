* Estimated wire loads of the precoder

.subckt precoder_wires clockshiftp clockshiftn gateupper gateoff gatetail gp gn gateshiftp
+ gateshiftn mastertrack masterhold mastertail masterp mastern slavetrack slavehold
+ slavetail yp yn vss
Xw1 clockshiftp vss cparasitic c=10f
Xw2 clockshiftn vss cparasitic c=10f
Xw3 gateupper vss cparasitic c=5f
Xw4 gateoff vss cparasitic c=5f
Xw5 gatetail vss cparasitic c=5f
Xw6 gp vss cparasitic c=10f
Xw7 gn vss cparasitic c=10f
Xw8 gateshiftp vss cparasitic c=15f
Xw9 gateshiftn vss cparasitic c=15f
Xw10 mastertrack vss cparasitic c=5f
Xw11 masterhold vss cparasitic c=5f
Xw12 mastertail vss cparasitic c=5f
Xw13 masterp vss cparasitic c=10f
Xw14 mastern vss cparasitic c=10f
Xw15 slavetrack vss cparasitic c=5f
Xw16 slavehold vss cparasitic c=5f
Xw17 slavetail vss cparasitic c=5f
Xw18 yp vss cparasitic c=15f
Xw19 yn vss cparasitic c=15f
.ends precoder_wires
