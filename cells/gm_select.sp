* Resistor-loaded Gm stage with two input pairs, one of which a static line selects
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The LSB segment's gm1 takes its own main mux in PAM4 and the MSB main mux in NRZ. The MSB
* segment's gm1 is the same cell with select tied high, so both main muxes see two pairs and
* both gm1 outputs carry two pairs' drains, and the segments keep their delays in both modes.
* Each pair has its own tail, whose gate is switched between nbias and vss, so no switch sits
* in the current path.
.subckt gm_select inp inn altp altn outp outn select nbias vdd vss params: pair=24 tail=38 load=750 wiring=1

* input pairs
Ninp outn inp source vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ near 8 uA a fin balanced, as in gm_stage
Ninn outp inn source vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ matches Ninp
Naltp outn altp altsource vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ as the first pair, so either main mux sees the same load
Naltn outp altn altsource vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ matches Naltp

* tails
Ntail source gin vss vss nmos_lvt l=20n nfin={tail} asej={tail*fin_area} adej={tail*fin_area} psej={tail*fin_perimeter} pdej={tail*fin_perimeter} $ about 10 uA a fin on nswing
Nalttail altsource galt vss vss nmos_lvt l=20n nfin={tail} asej={tail*fin_area} adej={tail*fin_area} psej={tail*fin_perimeter} pdej={tail*fin_perimeter} $ matches Ntail

* select complement
Nselp selectb select vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nseln selectb select vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size

* tail gate steering
Ngin gin select nbias vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ static gate net, passes nswing with little drop
Ngip gin selectb nbias vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matches Ngin
Ngid gin selectb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ holds the idle tail off
Ngan galt selectb nbias vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as Ngin
Ngap galt select nbias vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as Ngip
Ngad galt select vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Ngid

* The tails' drains kick their gates at twice the bit rate, and a pass gate no longer holds
* them to the decoupled nswing, so each gate carries its own small decoupling capacitor.
Cgin gin vss {50f*cfac}
Cgalt galt vss {50f*cfac}

* loads
Rp vdd outp {load*rfac}
Rn vdd outn {load*rfac}

* wire
Cwp outp vss {3f*cfac*wireload*wiring}
Cwn outn vss {3f*cfac*wireload*wiring}
Cws source vss {0.15f*cfac*wireload*wiring}
Cwa altsource vss {0.15f*cfac*wireload*wiring}
Cwsel selectb vss {0.15f*cfac*wireload*wiring}
.ends gm_select
