* CS-CG main driver
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The CG gates sit at 0.8 vdd from a divider inside the cell, so the CG runs at low current
* density with its drain-source voltage near 0.17 V. That gives the on side about 2.5 times
* the output resistance it has with the gates at vdd.
.subckt cscg inp inn midp midn outp outn tail vdd vss params: wiring=1

* common-source pair
Ncsp midn inp tail vss nmos_rvt l=20n nfin=900 asej={900*fin_area} adej={900*fin_area} psej={900*fin_perimeter} pdej={900*fin_perimeter} $ 9 mA at 0.6 V gate drive; rvt keeps the off side shut
Ncsn midp inn tail vss nmos_rvt l=20n nfin=900 asej={900*fin_area} adej={900*fin_area} psej={900*fin_perimeter} pdej={900*fin_perimeter} $ 9 mA at 0.6 V gate drive; rvt keeps the off side shut

* common-gate pair
Ncgp outp gate midp vss nmos_lvt l=20n nfin=1200 asej={1200*fin_area} adej={1200*fin_area} psej={1200*fin_perimeter} pdej={1200*fin_perimeter} $ 7.5 uA a fin, gain near 5 at 0.18 V, 42 fF on the pad
Ncgn outn gate midn vss nmos_lvt l=20n nfin=1200 asej={1200*fin_area} adej={1200*fin_area} psej={1200*fin_perimeter} pdej={1200*fin_perimeter} $ 7.5 uA a fin, gain near 5 at 0.18 V, 42 fF on the pad

* CG gate bias
Rtop vdd gate {2k*rfac}
Rbottom gate vss {8k*rfac}
Cgate gate vss {1p*cfac}

* wire
Cwmp midp vss {3f*cfac*wireload*wiring}
Cwmn midn vss {3f*cfac*wireload*wiring}
Cwop outp vss {3f*cfac*wireload*wiring}
Cwon outn vss {3f*cfac*wireload*wiring}
Cwg gate vss {3f*cfac*wireload*wiring}
.ends cscg
