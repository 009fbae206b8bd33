* Resistor-loaded Gm stage
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Sized per instance: pair fins, tail fins and load resistance. The tail fins set the current
* on nswing, whose reference sits at about 0.2 V of drain like these tails, and are trimmed
* so that each tail keeps 0.1 V at ss.
.subckt gm_stage inp inn outp outn nbias vdd vss params: pair=48 tail=90 load=300 wiring=1

* input pair
Ninp outn inp source vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ about 5 uA a fin balanced in gm2 and 2.3 uA in gm3 at tt, which keeps each tail above 0.1 V
Ninn outp inn source vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ about 5 uA a fin balanced in gm2 and 2.3 uA in gm3 at tt, which keeps each tail above 0.1 V

* tail
Ntail source nbias vss vss nmos_lvt l=20n nfin={tail} asej={tail*fin_area} adej={tail*fin_area} psej={tail*fin_perimeter} pdej={tail*fin_perimeter} $ about 10 uA a fin on nswing

* loads
Rp vdd outp {load*rfac}
Rn vdd outn {load*rfac}

* wire
Cwp outp vss {3f*cfac*wireload*wiring}
Cwn outn vss {3f*cfac*wireload*wiring}
Cws source vss {0.15f*cfac*wireload*wiring}
.ends gm_stage
