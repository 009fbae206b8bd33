* Level comparator of the PAM4 level training: low-pass of the pad pair, chopper and StrongARM
.subckt level_sense padp padn clk swap outp outn vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The second capacitor of the low-pass sits behind the chopper, on the comparator's gates. Its
* kick on each clock edge then lands on an ideal capacitor. With the switches between the
* capacitor and the gates, a 3 sigma threshold on one switch moved the trip by 11 mV.

* low-pass
R1p padp ap {40k*rfac} $ 25 uS at the pad, 0.13 % of the 20 mS termination
R1n padn an {40k*rfac} $ matched to R1p
C1p ap vss {60f*cfac} $ second pole near 180 MHz, ripple at 4 GHz about 220 ppm
C1n an vss {60f*cfac} $ matched to C1p
R2p ap fp {30k*rfac} $ with the switch's 2.6 kohm, corner at 19.6 MHz at tt
R2n an fn {30k*rfac} $ matched to R2p
C2p inp vss {80f*cfac} $ holds the gates through the kick, 83 mV of common mode and no difference
C2n inn vss {80f*cfac} $ matched to C2p

* swap complement
Nswapp swapb swap vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nswapn swapb swap vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size

* chopper
* The inputs sit 0.2 V under vdd, where an NMOS switch would have 0.2 V of gate drive, so the
* switches are PMOS with their gates at the rails. Off, each has its gate 0.2 V above both ends.
Nstraightp fp swap inp vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 2.6 kohm at tt against R2's 30 kohm, small injection
Nstraightn fn swap inn vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matched to Nstraightp
Ncrossp fp swapb inn vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matched to Nstraightp
Ncrossn fn swapb inp vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matched to Nstraightp

Xcomparator inp inn clk outp outn vdd vss strongarm

* wire
Cwpadp padp vss {0.15f*cfac*wireload}
Cwpadn padn vss {0.15f*cfac*wireload}
Cwap ap vss {0.15f*cfac*wireload}
Cwan an vss {0.15f*cfac*wireload}
Cwfp fp vss {0.15f*cfac*wireload}
Cwfn fn vss {0.15f*cfac*wireload}
Cwinp inp vss {0.15f*cfac*wireload}
Cwinn inn vss {0.15f*cfac*wireload}
Cwswap swap vss {0.15f*cfac*wireload}
Cwswapb swapb vss {0.15f*cfac*wireload}
Cwclk clk vss {1f*cfac*wireload}
.ends level_sense
