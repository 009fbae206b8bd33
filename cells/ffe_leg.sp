* Post-cursor pair on the pads

* The pair is inverting (dp high pulls outp low), so with the main path non-inverting from
* the mux to the pads it subtracts d[n-1] when wired p to p. Its gates sit near 0.49 V, not
* vdd, so the on-device stays saturated with the pad at its lowest.
.subckt ffe_leg dp dn outp outn tail vdd vss params: wiring=1
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* post-cursor pair
Npost1 outp dp tail vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ 7 uA a fin at code 7, near subthreshold for 2.8 kOhm of output resistance
Npost2 outn dn tail vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Npost1

* wire loads
Cwp outp vss {3f*cfac*wireload*wiring}
Cwn outn vss {3f*cfac*wireload*wiring}
.ends
