* Half-rate CML 2:1 mux, a while ckp is above ckn, else b
.subckt cml_mux2 ap an bp bn ckp ckn outp outn nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* loads
Rp vdd outp {330*rfac}
Rn vdd outn {330*rfac}

* data pairs
Nap outn ap acommon vss nmos_slvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ 13 uA a fin when on, so acommon stays near 0.3 V
Nan outp an acommon vss nmos_slvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ matches Nap
Nbp outn bp bcommon vss nmos_slvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ matches Nap
Nbn outp bn bcommon vss nmos_slvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ matches Nap

* clock pair and tail
Nck acommon ckp tail vss nmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ low fin current keeps the tail node near 0.2 V and the off side shut
Nckb bcommon ckn tail vss nmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ matches Nck
Ntail tail nbias vss vss nmos_lvt l=20n nfin=83 asej={83*fin_area} adej={83*fin_area} psej={83*fin_perimeter} pdej={83*fin_perimeter} $ 0.8 mA at about 0.2 V of drain

* wire loads
Cwop outp vss {0.15f*cfac*wireload}
Cwon outn vss {0.15f*cfac*wireload}
Cwa acommon vss {0.15f*cfac*wireload}
Cwb bcommon vss {0.15f*cfac*wireload}
Cwt tail vss {0.15f*cfac*wireload}
.ends
