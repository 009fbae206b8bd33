* Calibration replica: one termination side scaled 1:4 and its current sink
.subckt replica vrep c0 c1 c2 c3 c4 c5 iref vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Every resistor is four times its term value and every switch has a quarter of the fins, so
* the switch keeps its 10 % share and the replica tracks term over process and temperature.
* The pins are active low like term's.

* fixed part
Rfix vdd vrep {266.667*rfac}

* binary segments
N0 s0 c0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one unit, 2.1 kohm switch
R0 s0 vrep {18900*rfac}
N1 s1 c1 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ two units
R1 s1 vrep {9450*rfac}
N2 s2 c2 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ four units
R2 s2 vrep {4725*rfac}
N3 s3 c3 vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ eight units
R3 s3 vrep {2362.5*rfac}
N4 s4 c4 vdd vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ 16 units
R4 s4 vrep {1181.25*rfac}
N5 s5 c5 vdd vdd pmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ 32 units
R5 s5 vrep {590.625*rfac}

* The sink and the bench's reference copy must match to 3 % at 3 sigma. A single 600-fin
* device at gm/Id 5 would need 12 mA, so each mirror device is a stack of twelve 600-fin
* devices, which averages their thresholds and carries 1 mA at 0.52 V of gate at ss.

* input diode, 1:10 against the sink
Nd1 iref iref d1 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ 100 uA from the reference, same density as the sink
Nd2 d1 iref d2 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd3 d2 iref d3 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd4 d3 iref d4 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd5 d4 iref d5 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd6 d5 iref d6 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd7 d6 iref d7 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd8 d7 iref d8 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd9 d8 iref d9 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd10 d9 iref d10 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd11 d10 iref d11 vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching
Nd12 d11 iref vss vss nmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ stacked with the one above for matching

* sink, 1 mA for a 200 mV drop across 200 ohm
Nm1 vrep iref m1 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ gm/Id 6.9 at tt, 3 sigma error 1.4 % against the reference copy
Nm2 m1 iref m2 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm3 m2 iref m3 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm4 m3 iref m4 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm5 m4 iref m5 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm6 m5 iref m6 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm7 m6 iref m7 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm8 m7 iref m8 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm9 m8 iref m9 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm10 m9 iref m10 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm11 m10 iref m11 vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching
Nm12 m11 iref vss vss nmos_lvt l=20n nfin=600 asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter} $ stacked with the one above for matching

* The sink's drain steps with every code and kicks iref through the top device's overlap,
* so the gate line carries its own decoupling capacitor.
Ciref iref vss {1p*cfac}

* The reference pad on the other comparator input is 200 fF. The replica output carries the
* same, so the input pair's kickback is common mode and not a 26 mV offset.
Cmatch vrep vss {200f*cfac}

* wire
Cws0 s0 vss {3f*cfac*wireload}
Cws1 s1 vss {3f*cfac*wireload}
Cws2 s2 vss {3f*cfac*wireload}
Cws3 s3 vss {3f*cfac*wireload}
Cws4 s4 vss {3f*cfac*wireload}
Cws5 s5 vss {3f*cfac*wireload}
Cwrep vrep vss {3f*cfac*wireload}
Cwd1 d1 vss {0.15f*cfac*wireload}
Cwd2 d2 vss {0.15f*cfac*wireload}
Cwd3 d3 vss {0.15f*cfac*wireload}
Cwd4 d4 vss {0.15f*cfac*wireload}
Cwd5 d5 vss {0.15f*cfac*wireload}
Cwd6 d6 vss {0.15f*cfac*wireload}
Cwd7 d7 vss {0.15f*cfac*wireload}
Cwd8 d8 vss {0.15f*cfac*wireload}
Cwd9 d9 vss {0.15f*cfac*wireload}
Cwd10 d10 vss {0.15f*cfac*wireload}
Cwd11 d11 vss {0.15f*cfac*wireload}
Cwm1 m1 vss {0.15f*cfac*wireload}
Cwm2 m2 vss {0.15f*cfac*wireload}
Cwm3 m3 vss {0.15f*cfac*wireload}
Cwm4 m4 vss {0.15f*cfac*wireload}
Cwm5 m5 vss {0.15f*cfac*wireload}
Cwm6 m6 vss {0.15f*cfac*wireload}
Cwm7 m7 vss {0.15f*cfac*wireload}
Cwm8 m8 vss {0.15f*cfac*wireload}
Cwm9 m9 vss {0.15f*cfac*wireload}
Cwm10 m10 vss {0.15f*cfac*wireload}
Cwm11 m11 vss {0.15f*cfac*wireload}
.ends replica
