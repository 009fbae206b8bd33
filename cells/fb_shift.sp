* PMOS source-follower level shift for fb2
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

.subckt fb_shift inp inn outp outn pbias vdd vss params: wiring=1

* current sources, 0.2 mA a side
Nsrcp outp pbias vdd vdd pmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ 3.3 uA a fin at about 0.1 V source-drain
Nsrcn outn pbias vdd vdd pmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ 3.3 uA a fin at about 0.1 V source-drain

* followers
Nfolp vss inp outp vdd pmos_lvt l=20n nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter} $ 0.3 V source-gate at 0.2 mA
Nfoln vss inn outn vdd pmos_lvt l=20n nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter} $ 0.3 V source-gate at 0.2 mA

* wire
Cwp outp vss {3f*cfac*wireload*wiring}
Cwn outn vss {3f*cfac*wireload*wiring}
.ends fb_shift
