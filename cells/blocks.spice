* Block schematics and their estimated wire loads, for decks run outside signoff
.include inbuf.spice
.include wires/inbuf.spice
.include precoder.spice
.include wires/precoder.spice
.include encoder.spice
.include wires/encoder.spice
.include predriver.spice
.include wires/predriver.spice
.include outstage.spice
.include wires/outstage.spice
.include comparator.spice
.include wires/comparator.spice
