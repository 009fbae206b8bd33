* Static CMOS latch, transparent while ck is high, with qb as its storage node
.subckt cmos_latch d ck ckb q qb vdd vss params: drive=1
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The latch is static because the dynamic storage nodes of the first mux4 left the operating
* point without a solution.

* clocked input inverter, on while ck is high
Npin pin d vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Npinc qb ckb pin vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin
Nninc qb ck nin vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin
Nnin nin d vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin

* output inverter
Nnout q qb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin
Npout q qb vdd vdd pmos_lvt l=20n nfin={drive} asej={drive*fin_area} adej={drive*fin_area} psej={drive*fin_perimeter} pdej={drive*fin_perimeter} $ 1 as Npin, or 2 where the latch drives a selector, 3:2 against the nmos

* clocked feedback inverter, on while ck is low
Npfb pfb q vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin
Npfbc qb ck pfb vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin
Nnfbc qb ckb nfb vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin
Nnfb nfb q vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ same as Npin

* wire loads
Cwpin pin vss {0.15f*cfac*wireload}
Cwnin nin vss {0.15f*cfac*wireload}
Cwqb qb vss {0.15f*cfac*wireload}
Cwq q vss {0.15f*cfac*wireload}
Cwpfb pfb vss {0.15f*cfac*wireload}
Cwnfb nfb vss {0.15f*cfac*wireload}
.ends
