* Estimated wire loads of the predriver

.subckt predriver_wires cp cn datatail holdtail drvp drvn basep basen followp follown vss
Xw1 cp vss cparasitic c=10f
Xw2 cn vss cparasitic c=10f
Xw3 datatail vss cparasitic c=5f
Xw4 holdtail vss cparasitic c=5f
Xw5 drvp vss cparasitic c=20f
Xw6 drvn vss cparasitic c=20f
Xw7 basep vss cparasitic c=10f
Xw8 basen vss cparasitic c=10f
Xw9 followp vss cparasitic c=10f
Xw10 follown vss cparasitic c=10f
.ends predriver_wires
