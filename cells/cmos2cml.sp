* CMOS to CML level converter for the 8 Gb/s mux4 outputs
.subckt cmos2cml inp inn outp outn nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* loads
Rp vdd outp {500*rfac}
Rn vdd outn {500*rfac}

* input pair and tail
Nip outn inp source vss nmos_slvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter} $ keeps the source near 0.1 V while both inputs pass vdd/2
Nin outp inn source vss nmos_slvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter} $ matches Nip
Ntail source nbias vss vss nmos_lvt l=20n nfin=50 asej={50*fin_area} adej={50*fin_area} psej={50*fin_perimeter} pdej={50*fin_perimeter} $ 0.5 mA at about 0.3 V of drain

* wire loads
Cwop outp vss {0.15f*cfac*wireload}
Cwon outn vss {0.15f*cfac*wireload}
Cws source vss {0.15f*cfac*wireload}
.ends
