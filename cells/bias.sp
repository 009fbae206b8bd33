* Reference mirror: nbias and pbias gate voltages for the lane
.subckt bias iref nbias pbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* input diode and copy into the pmos diode
Nin iref iref vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ 10 uA a fin from the 100 uA reference
Ncopy pbias iref vss vss nmos_lvt l=20n nfin=11 asej={11*fin_area} adej={11*fin_area} psej={11*fin_perimeter} pdej={11*fin_perimeter} $ one fin over 1:1 for its 0.13 V lower drain voltage
Npdiode pbias pbias vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ pbias reference, 10 uA a fin

* nbias diode fed from the pmos side
Npcopy nbias pbias vdd vdd pmos_lvt l=20n nfin=11 asej={11*fin_area} adej={11*fin_area} psej={11*fin_perimeter} pdej={11*fin_perimeter} $ one fin over 1:1 for its 0.13 V lower drain voltage
Nndiode nbias nbias vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ nbias reference, 10 uA a fin

* Tail drains kick nbias through their gate-drain overlap, so the net carries its own
* decoupling capacitor. The few nanoseconds it adds to start-up are far inside the sequencer's bias wait.
Cnbias nbias vss {1p*cfac}
Cpbias pbias vdd {0.5p*cfac}

* wire loads
Cwn nbias vss {3f*cfac*wireload}
Cwp pbias vss {3f*cfac*wireload}
.ends
