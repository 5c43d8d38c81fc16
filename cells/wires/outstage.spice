* Estimated wire loads of the output stage

.subckt outstage_wires outp outn xp xn tail vbp vbn vss
Xw1 outp vss cparasitic c=50f
Xw2 outn vss cparasitic c=50f
Xw3 xp vss cparasitic c=15f
Xw4 xn vss cparasitic c=15f
Xw5 tail vss cparasitic c=20f
Xw6 vbp vss cparasitic c=10f
Xw7 vbn vss cparasitic c=10f
.ends outstage_wires
