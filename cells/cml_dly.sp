* CML buffer chain that delays the post-cursor data for ffe_leg

* Each buffer drops its output a little further below vdd through a shared shift resistor, so
* the last one sits near 0.50 V high and holds the ffe_leg pair saturated with its tail near
* 0.13 V. Each on-device keeps about 0.1 V across it at the low end of its swing at tt.
.subckt cml_dly inp inn outp outn nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* first buffer, 0.65 V high, 0.25 V a side
Npair1p s1n inp tail1 vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ light load on the post mux, fully steers 0.15 mA
Npair1n s1p inn tail1 vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ matches Npair1p
Ntail1 tail1 nbias vss vss nmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_perimeter} pdej={15*fin_perimeter} $ 0.15 mA at 0.3 V of drain
Rshift1 vdd top1 {333*rfac}
Rload1p top1 s1p {1667*rfac}
Rload1n top1 s1n {1667*rfac}
Cdly1p s1p vss {10f*cfac} $ 14 ps at ss, because the main path is 8 ps slower with the lighter fb1 and the model at ss wants the tap a few ps behind it
Cdly1n s1n vss {10f*cfac} $ matches Cdly1p

* second buffer, 0.61 V high, 0.22 V a side
Npair2p s2n s1p tail2 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ its gate load on the first buffer sets part of the delay, matched to the main path through pam4_sum
Npair2n s2p s1n tail2 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ matches Npair2p
Ntail2 tail2 nbias vss vss nmos_lvt l=20n nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perimeter} pdej={21*fin_perimeter} $ 0.2 mA at 0.29 V of drain
Rshift2 vdd top2 {450*rfac}
Rload2p top2 s2p {1100*rfac}
Rload2n top2 s2n {1100*rfac}

* third buffer, 0.50 V high, 0.24 V a side into the ffe_leg gates
Npair3p outn s2p tail3 vss nmos_lvt l=20n nfin=110 asej={110*fin_area} adej={110*fin_area} psej={110*fin_perimeter} pdej={110*fin_perimeter} $ its gate load on the second buffer sets part of the delay, matched to the main path through pam4_sum
Npair3n outp s2n tail3 vss nmos_lvt l=20n nfin=110 asej={110*fin_area} adej={110*fin_area} psej={110*fin_perimeter} pdej={110*fin_perimeter} $ matches Npair3p
Ntail3 tail3 nbias vss vss nmos_lvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perimeter} pdej={62*fin_perimeter} $ 0.57 mA at 0.21 V of drain, low R for the 320-fin leg
Rshift3 vdd top3 {310*rfac} $ 30 mV higher than before, for the 400-fin ffe_leg
Rload3p top3 outp {420*rfac} $ the wider swing turns the off side further off, so the LSB tap pair steers 0.99 of its tail at ss
Rload3n top3 outn {420*rfac}

* wire loads
Cwtop1 top1 vss {0.15f*cfac*wireload}
Cwtail1 tail1 vss {0.15f*cfac*wireload}
Cwtop2 top2 vss {0.15f*cfac*wireload}
Cwtail2 tail2 vss {0.15f*cfac*wireload}
Cwtop3 top3 vss {0.15f*cfac*wireload}
Cwtail3 tail3 vss {0.15f*cfac*wireload}
Cws1p s1p vss {0.15f*cfac*wireload}
Cws1n s1n vss {0.15f*cfac*wireload}
Cws2p s2p vss {0.15f*cfac*wireload}
Cws2n s2n vss {0.15f*cfac*wireload}
Cwoutp outp vss {0.15f*cfac*wireload}
Cwoutn outn vss {0.15f*cfac*wireload}
.ends
