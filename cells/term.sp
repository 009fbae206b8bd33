* Segmented back-termination of one pad side
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Each segment is a PMOS switch at vdd in series with its resistor, the switch taking 10 % of
* the segment at tt, so its capacitance sits on a node held by a few ohms and not on the pad.
* There is no vss port, so the code drives the PMOS gates directly: a low bit turns its
* segment on.
.subckt term out c0 c1 c2 c3 c4 c5 vdd params: wiring=1

* fixed part, 0.75 of the nominal conductance, a resistor alone
Rfix vdd out {66.667*rfac}

* binary segments, unit 1/63 of 0.6 of the nominal conductance
N0 s0 c0 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 525 ohm, 10 % of the unit
R0 s0 out {4725*rfac}
N1 s1 c1 vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ two units
R1 s1 out {2362.5*rfac}
N2 s2 c2 vdd vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ four units
R2 s2 out {1181.25*rfac}
N3 s3 c3 vdd vdd pmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ eight units
R3 s3 out {590.625*rfac}
N4 s4 c4 vdd vdd pmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ 16 units
R4 s4 out {295.3125*rfac}
N5 s5 c5 vdd vdd pmos_lvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ 32 units
R5 s5 out {147.65625*rfac}

* wire
Cw0 s0 vdd {3f*cfac*wireload*wiring}
Cw1 s1 vdd {3f*cfac*wireload*wiring}
Cw2 s2 vdd {3f*cfac*wireload*wiring}
Cw3 s3 vdd {3f*cfac*wireload*wiring}
Cw4 s4 vdd {3f*cfac*wireload*wiring}
Cw5 s5 vdd {3f*cfac*wireload*wiring}
.ends term
