* PMOS source-follower level shift for fb2
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

.subckt fb_shift inp inn outp outn pbias vdd vss params: scale=1 wiring=1

* The pulled side's midpoint sits near 0.23 V and the released side's rises to about 0.5 V,
* more than the input range of fb2 and more than a follower can lift with its source kept
* 0.1 V under vdd. So each output carries a diode clamp, which takes most of the source current
* once the released side passes about 0.53 V and little of the pulled side's.

* Each segment of the driver takes a half-size copy (scale=0.5), at 50 uA a side.

* current sources, 0.1 mA a side at scale 1
Nsrcp outp pbias vdd vdd pmos_lvt l=20n nfin={20*scale} asej={20*scale*fin_area} adej={20*scale*fin_area} psej={20*scale*fin_perimeter} pdej={20*scale*fin_perimeter} $ 5 uA a fin at about 0.12 V source-drain
Nsrcn outn pbias vdd vdd pmos_lvt l=20n nfin={20*scale} asej={20*scale*fin_area} adej={20*scale*fin_area} psej={20*scale*fin_perimeter} pdej={20*scale*fin_perimeter} $ matches Nsrcp

* followers
Nfolp vss inp outp vdd pmos_slvt l=20n nfin={200*scale} asej={200*scale*fin_area} adej={200*scale*fin_area} psej={200*scale*fin_perimeter} pdej={200*scale*fin_perimeter} $ 0.5 uA a fin, 0.15 V lift at ss, which leaves fb2 0.1 V at the cold crossings
Nfoln vss inn outn vdd pmos_slvt l=20n nfin={200*scale} asej={200*scale*fin_area} adej={200*scale*fin_area} psej={200*scale*fin_perimeter} pdej={200*scale*fin_perimeter} $ matches Nfolp

* clamps
Nclp outp outp vss vss nmos_rvt l=20n nfin={8*scale} asej={8*scale*fin_area} adej={8*scale*fin_area} psej={8*scale*fin_perimeter} pdej={8*scale*fin_perimeter} $ 52 uA at the released side's 0.53 V at ss, 12 uA at the pulled side's 0.38 V; rvt so it clamps low enough at -40 C
Ncln outn outn vss vss nmos_rvt l=20n nfin={8*scale} asej={8*scale*fin_area} adej={8*scale*fin_area} psej={8*scale*fin_perimeter} pdej={8*scale*fin_perimeter} $ 52 uA at the released side's 0.53 V at ss, 12 uA at the pulled side's 0.38 V; rvt so it clamps low enough at -40 C

* wire
Cwp outp vss {3f*cfac*wireload*wiring}
Cwn outn vss {3f*cfac*wireload*wiring}
.ends fb_shift
