* Estimated wire loads of the comparator

.subckt comparator_wires tapsense tapref cascp cascm prep prem tracke holde latp latm followp followm decision vss
Xw1 tapsense vss cparasitic c=10f
Xw2 tapref vss cparasitic c=10f
Xw3 prep vss cparasitic c=10f
Xw4 prem vss cparasitic c=10f
Xw5 tracke vss cparasitic c=5f
Xw6 holde vss cparasitic c=5f
Xw7 latp vss cparasitic c=10f
Xw8 latm vss cparasitic c=10f
Xw9 followp vss cparasitic c=5f
Xw10 followm vss cparasitic c=5f
Xw11 decision vss cparasitic c=5f
Xw12 cascp vss cparasitic c=5f
Xw13 cascm vss cparasitic c=5f
.ends comparator_wires
