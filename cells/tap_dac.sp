* FFE tail DAC: fixed main tail and seven unit sinks steered by the code

* The architecture gives no vdd port. One is added for the inverters that make the code
* complements, so the cell still takes the plain 3-bit code (1 moves a unit to ftail).
.subckt tap_dac t0 t1 t2 mtail ftail nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* code complements
Ninvp0 t0b t0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn0 t0b t0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvp1 t1b t1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn1 t1b t1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvp2 t2b t2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn2 t2b t2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size

* fixed main tail
* The sinks sit in their knee at 0.1 V, where a fin gains about 0.7 % a mV, so every size here
* is set at the drain voltage that the cscg and ffe_leg hold at code 7.
Nmain mtail nbias vss vss nmos_lvt l=20n nfin=820 asej={820*fin_area} adej={820*fin_area} psej={820*fin_perimeter} pdej={820*fin_perimeter} $ 6.75 mA with mtail near 0.14 V at code 7

* unit sinks, one for t0, two for t1, four for t2
Nunit1 unit1 nbias vss vss nmos_lvt l=20n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perimeter} pdej={43*fin_perimeter} $ 0.32 mA at 0.11 V of drain
Nsteerf1 ftail t0 unit1 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm1 mtail t0b unit1 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit2 unit2 nbias vss vss nmos_lvt l=20n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perimeter} pdej={43*fin_perimeter} $ 0.32 mA at 0.11 V of drain
Nsteerf2 ftail t1 unit2 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm2 mtail t1b unit2 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit3 unit3 nbias vss vss nmos_lvt l=20n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perimeter} pdej={43*fin_perimeter} $ 0.32 mA at 0.11 V of drain
Nsteerf3 ftail t1 unit3 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm3 mtail t1b unit3 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit4 unit4 nbias vss vss nmos_lvt l=20n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perimeter} pdej={43*fin_perimeter} $ 0.32 mA at 0.11 V of drain
Nsteerf4 ftail t2 unit4 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm4 mtail t2b unit4 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit5 unit5 nbias vss vss nmos_lvt l=20n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perimeter} pdej={43*fin_perimeter} $ 0.32 mA at 0.11 V of drain
Nsteerf5 ftail t2 unit5 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm5 mtail t2b unit5 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit6 unit6 nbias vss vss nmos_lvt l=20n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perimeter} pdej={43*fin_perimeter} $ 0.32 mA at 0.11 V of drain
Nsteerf6 ftail t2 unit6 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm6 mtail t2b unit6 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit7 unit7 nbias vss vss nmos_lvt l=20n nfin=43 asej={43*fin_area} adej={43*fin_area} psej={43*fin_perimeter} pdej={43*fin_perimeter} $ 0.32 mA at 0.11 V of drain
Nsteerf7 ftail t2 unit7 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm7 mtail t2b unit7 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch

* wire loads
Cwm mtail vss {3f*cfac*wireload}
Cwf ftail vss {3f*cfac*wireload}
Cwt0 t0b vss {0.15f*cfac*wireload}
Cwt1 t1b vss {0.15f*cfac*wireload}
Cwt2 t2b vss {0.15f*cfac*wireload}
Cwu1 unit1 vss {0.15f*cfac*wireload}
Cwu2 unit2 vss {0.15f*cfac*wireload}
Cwu3 unit3 vss {0.15f*cfac*wireload}
Cwu4 unit4 vss {0.15f*cfac*wireload}
Cwu5 unit5 vss {0.15f*cfac*wireload}
Cwu6 unit6 vss {0.15f*cfac*wireload}
Cwu7 unit7 vss {0.15f*cfac*wireload}
.ends
