* Swing bias and tap supply of the LSB serializer, on in PAM4 and off in NRZ
.subckt lsb_enable mode nswing nswing_lsb vdd_dly tapp tapn vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* mode complement
Nmodep modeb mode vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nmoden modeb mode vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size

* pass gate and pull-down
* The gate net carries no DC current, so the pass gate only has to charge the decoupling
* capacitor below. With nswing_lsb at ground every LSB tail is off and its loads pull the
* copy's outputs to vdd.
Npassn nswing mode nswing_lsb vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ a few kohm against 0.5 pF settles in well under a microsecond
Npassp nswing modeb nswing_lsb vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ passes nswing near 0.35 V where the nmos alone is weak
Npull nswing_lsb modeb vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ holds the tails off in NRZ

* The LSB tails kick their gate net as the main ones do, so it has its own decoupling.
Cnswing nswing_lsb vss {0.5p*cfac}

* LSB tap gates held low in NRZ
* An idle cml_dly leaves its outputs at vdd. The LSB leg's pair would then conduct from the
* high pad into its floating tail and on to the low pad, a shunt of under a kilohm across the
* pads. So the LSB cml_dly runs from a header that opens in NRZ, and its outputs are pulled
* to ground, where the loads draw no current.
Nheader vdd_dly modeb vdd vdd pmos_slvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ 16 ohm at ss, 12 mV under the 0.76 mA of the cml_dly
Ngroundp tapp modeb vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ carries only the header's leakage
Ngroundn tapn modeb vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matches Ngroundp

* wire loads
Cwm modeb vss {0.15f*cfac*wireload}
Cws nswing_lsb vss {3f*cfac*wireload}
Cwd vdd_dly vss {1f*cfac*wireload}
.ends
