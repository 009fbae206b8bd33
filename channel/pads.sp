* Package channel with its pads, and the receiving chip's input

.subckt package_channel nearp nearn farp farn vss
Cnearp nearp vss {200f*cfac}
Cnearn nearn vss {200f*cfac}
Xtrace nearp nearn farp farn vss package_trace
Cfarp farp vss {200f*cfac}
Cfarn farn vss {200f*cfac}
.ends package_channel

* The termination belongs to the receiving chip, so it does not follow rfac. One 100 ohm
* resistor across the pair leaves the common mode floating, as at the real input.
.subckt receiver_input inp inn vss
Rterm inp inn 100
.ends receiver_input
