* Buffer for the four 2 GHz clock phases, one equal path a phase
.subckt qbuf ci0 ci90 ci180 ci270 co0 co90 co180 co270 vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* c0
Nn0a cm0 ci0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small input on the 100 ohm source, fanout 4 into the second stage
Np0a cm0 ci0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 balances rise and fall
Nn0b co0 cm0 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 ps edges into two mux4 and the clock wire
Np0b co0 cm0 vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ 3:2 balances rise and fall

* c90
Nn90a cm90 ci90 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as c0
Np90a cm90 ci90 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as c0
Nn90b co90 cm90 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ same as c0
Np90b co90 cm90 vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ same as c0

* c180
Nn180a cm180 ci180 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as c0
Np180a cm180 ci180 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as c0
Nn180b co180 cm180 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ same as c0
Np180b co180 cm180 vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ same as c0

* c270
Nn270a cm270 ci270 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as c0
Np270a cm270 ci270 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as c0
Nn270b co270 cm270 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ same as c0
Np270b co270 cm270 vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ same as c0

* wire loads
Cwm0 cm0 vss {0.15f*cfac*wireload}
Cwm90 cm90 vss {0.15f*cfac*wireload}
Cwm180 cm180 vss {0.15f*cfac*wireload}
Cwm270 cm270 vss {0.15f*cfac*wireload}
Cwo0 co0 vss {1f*cfac*wireload}
Cwo90 co90 vss {1f*cfac*wireload}
Cwo180 co180 vss {1f*cfac*wireload}
Cwo270 co270 vss {1f*cfac*wireload}
.ends
