* Estimated wire loads of the encoder

.subckt encoder_wires clockshiftp clockshiftn gateupper gateoff gatetail gp gn gateshiftp
+ gateshiftn atrack ahold atail ap an btrack bhold btail delayp delayn shiftyp shiftyn
+ shiftdp shiftdn addtail1 addtail2 sump sumn sp sn vss
Xw1 clockshiftp vss cparasitic c=10f
Xw2 clockshiftn vss cparasitic c=10f
Xw3 gateupper vss cparasitic c=5f
Xw4 gateoff vss cparasitic c=5f
Xw5 gatetail vss cparasitic c=5f
Xw6 gp vss cparasitic c=10f
Xw7 gn vss cparasitic c=10f
Xw8 gateshiftp vss cparasitic c=15f
Xw9 gateshiftn vss cparasitic c=15f
Xw10 atrack vss cparasitic c=5f
Xw11 ahold vss cparasitic c=5f
Xw12 atail vss cparasitic c=5f
Xw13 ap vss cparasitic c=10f
Xw14 an vss cparasitic c=10f
Xw15 btrack vss cparasitic c=5f
Xw16 bhold vss cparasitic c=5f
Xw17 btail vss cparasitic c=5f
Xw18 delayp vss cparasitic c=15f
Xw19 delayn vss cparasitic c=15f
Xw20 shiftyp vss cparasitic c=10f
Xw21 shiftyn vss cparasitic c=10f
Xw22 shiftdp vss cparasitic c=10f
Xw23 shiftdn vss cparasitic c=10f
Xw24 addtail1 vss cparasitic c=10f
Xw25 addtail2 vss cparasitic c=10f
Xw26 sump vss cparasitic c=10f
Xw27 sumn vss cparasitic c=10f
Xw28 sp vss cparasitic c=15f
Xw29 sn vss cparasitic c=15f
.ends encoder_wires
