* FFE tail DAC: fixed main tail and seven unit sinks steered by the code

* The architecture gives no vdd port. One is added for the inverters that make the code
* complements, so the cell still takes the plain 3-bit code (1 moves a unit to ftail).
.subckt tap_dac t0 t1 t2 mtail ftail nbias vdd vss params: wiring=1
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* code complements
Ninvp0 t0b t0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn0 t0b t0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvp1 t1b t1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn1 t1b t1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvp2 t2b t2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn2 t2b t2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size

* fixed main tail
* The gate comes from the replica stack in bias, which holds the sinks at the drain voltage the
* cscg leaves them. At ss that is under 0.05 V, so the sinks run at half the usual fin current.
Nmain mtail nbias vss vss nmos_lvt l=20n nfin=1250 asej={1250*fin_area} adej={1250*fin_area} psej={1250*fin_perimeter} pdej={1250*fin_perimeter} $ 6.75 mA at code 7, 5.4 uA a fin

* unit sinks, one for t0, two for t1, four for t2
Nunit1 unit1 nbias vss vss nmos_lvt l=20n nfin=65 asej={65*fin_area} adej={65*fin_area} psej={65*fin_perimeter} pdej={65*fin_perimeter} $ 0.32 mA, in the ratio of the main tail
Nsteerf1 ftail t0 unit1 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm1 mtail t0b unit1 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit2 unit2 nbias vss vss nmos_lvt l=20n nfin=65 asej={65*fin_area} adej={65*fin_area} psej={65*fin_perimeter} pdej={65*fin_perimeter} $ 0.32 mA, in the ratio of the main tail
Nsteerf2 ftail t1 unit2 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm2 mtail t1b unit2 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit3 unit3 nbias vss vss nmos_lvt l=20n nfin=65 asej={65*fin_area} adej={65*fin_area} psej={65*fin_perimeter} pdej={65*fin_perimeter} $ 0.32 mA, in the ratio of the main tail
Nsteerf3 ftail t1 unit3 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm3 mtail t1b unit3 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit4 unit4 nbias vss vss nmos_lvt l=20n nfin=65 asej={65*fin_area} adej={65*fin_area} psej={65*fin_perimeter} pdej={65*fin_perimeter} $ 0.32 mA, in the ratio of the main tail
Nsteerf4 ftail t2 unit4 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm4 mtail t2b unit4 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit5 unit5 nbias vss vss nmos_lvt l=20n nfin=65 asej={65*fin_area} adej={65*fin_area} psej={65*fin_perimeter} pdej={65*fin_perimeter} $ 0.32 mA, in the ratio of the main tail
Nsteerf5 ftail t2 unit5 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm5 mtail t2b unit5 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit6 unit6 nbias vss vss nmos_lvt l=20n nfin=65 asej={65*fin_area} adej={65*fin_area} psej={65*fin_perimeter} pdej={65*fin_perimeter} $ 0.32 mA, in the ratio of the main tail
Nsteerf6 ftail t2 unit6 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm6 mtail t2b unit6 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch
Nunit7 unit7 nbias vss vss nmos_lvt l=20n nfin=65 asej={65*fin_area} adej={65*fin_area} psej={65*fin_perimeter} pdej={65*fin_perimeter} $ 0.32 mA, in the ratio of the main tail
Nsteerf7 ftail t2 unit7 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ 38 ohm at tt, seven in parallel under 8 ohm at ss
Nsteerm7 mtail t2b unit7 vss nmos_lvt l=20n nfin=150 asej={150*fin_area} adej={150*fin_area} psej={150*fin_perimeter} pdej={150*fin_perimeter} $ same drop as the ftail switch

* wire loads
Cwm mtail vss {3f*cfac*wireload*wiring}
Cwf ftail vss {3f*cfac*wireload*wiring}
Cwt0 t0b vss {0.15f*cfac*wireload*wiring}
Cwt1 t1b vss {0.15f*cfac*wireload*wiring}
Cwt2 t2b vss {0.15f*cfac*wireload*wiring}
Cwu1 unit1 vss {0.15f*cfac*wireload*wiring}
Cwu2 unit2 vss {0.15f*cfac*wireload*wiring}
Cwu3 unit3 vss {0.15f*cfac*wireload*wiring}
Cwu4 unit4 vss {0.15f*cfac*wireload*wiring}
Cwu5 unit5 vss {0.15f*cfac*wireload*wiring}
Cwu6 unit6 vss {0.15f*cfac*wireload*wiring}
Cwu7 unit7 vss {0.15f*cfac*wireload*wiring}
.ends
