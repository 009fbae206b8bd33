* CML latch, transparent while ckp is above ckn
.subckt cml_latch dp dn ckp ckn qp qn nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* loads
Rp vdd qp {330*rfac}
Rn vdd qn {330*rfac}

* track pair
Ntp qn dp track vss nmos_slvt l=20n nfin=72 asej={72*fin_area} adej={72*fin_area} psej={72*fin_perimeter} pdej={72*fin_perimeter} $ moderate inversion for gain, source high enough for the clock pair
Ntn qp dn track vss nmos_slvt l=20n nfin=72 asej={72*fin_area} adej={72*fin_area} psej={72*fin_perimeter} pdej={72*fin_perimeter} $ matches Ntp

* hold pair
Nhp qn qp hold vss nmos_slvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ low fin current for a loop gain near 2 in hold
Nhn qp qn hold vss nmos_slvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ matches Nhp

* clock pair and tail
Nck track ckp tail vss nmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ low fin current keeps the tail node near 0.2 V and the off side shut
Nckb hold ckn tail vss nmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ matches Nck
Ntail tail nbias vss vss nmos_lvt l=20n nfin=83 asej={83*fin_area} adej={83*fin_area} psej={83*fin_perimeter} pdej={83*fin_perimeter} $ 0.8 mA at about 0.2 V of drain

* wire loads
Cwqp qp vss {0.15f*cfac*wireload}
Cwqn qn vss {0.15f*cfac*wireload}
Cwtr track vss {0.15f*cfac*wireload}
Cwho hold vss {0.15f*cfac*wireload}
Cwta tail vss {0.15f*cfac*wireload}
.ends
