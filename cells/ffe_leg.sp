* Post-cursor pair on the pads, inverting so that it subtracts d[n-1]
.subckt ffe_leg dp dn outp outn tail vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* dp high pulls outp low
Npost1 outp dp tail vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ 2.25 mA at 0.44 V of gate drive, saturated down to 0.32 V at the pad
Npost2 outn dn tail vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Npost1

* wire loads
Cwp outp vss {3f*cfac*wireload}
Cwn outn vss {3f*cfac*wireload}
.ends
