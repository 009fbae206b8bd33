* Post-cursor pair on the pads

* The pair is inverting (dp high pulls outp low), so with the main path non-inverting from
* the mux to the pads it subtracts d[n-1] when wired p to p. Its gates sit near 0.50 V, not
* vdd, so the on-device stays saturated with the pad at its lowest.
* The LSB leg of PAM4 has a third of the fins and takes a third of the tap current, so it
* runs at the current density that the leg has in NRZ.
* The leg has 400 fins, down from 480, to keep 2.7 fF off each pad, and cml_dly sits 30 mV
* higher so that the tail still stays near the main tail.
.subckt ffe_leg dp dn outp outn tail vdd vss params: fins=400 wiring=1
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* post-cursor pair
Npost1 outp dp tail vss nmos_lvt l=20n nfin={fins} asej={fins*fin_area} adej={fins*fin_area} psej={fins*fin_perimeter} pdej={fins*fin_perimeter} $ 3.9 uA a fin at code 7, so its tail sits as high as the main tail and the unit sinks keep 0.1 V
Npost2 outn dn tail vss nmos_lvt l=20n nfin={fins} asej={fins*fin_area} adej={fins*fin_area} psej={fins*fin_perimeter} pdej={fins*fin_perimeter} $ matches Npost1

* wire loads
Cwp outp vss {3f*cfac*wireload*wiring}
Cwn outn vss {3f*cfac*wireload*wiring}
.ends
