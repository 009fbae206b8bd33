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
* cscg leaves them, about 0.12 V at ss.
Nmain mtail nbias vss vss nmos_lvt l=20n nfin=1122 asej={1122*fin_area} adej={1122*fin_area} psej={1122*fin_perimeter} pdej={1122*fin_perimeter} $ 5.61 mA at code 7, 5 uA a fin like the replica sink

* unit sinks, one for t0, two for t1, four for t2
Nunit1 unit1 nbias vss vss nmos_lvt l=20n nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf1 ftail t0 unit1 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm1 mtail t0b unit1 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ same drop as the ftail switch
Nunit2 unit2 nbias vss vss nmos_lvt l=20n nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf2 ftail t1 unit2 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm2 mtail t1b unit2 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ same drop as the ftail switch
Nunit3 unit3 nbias vss vss nmos_lvt l=20n nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf3 ftail t1 unit3 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm3 mtail t1b unit3 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ same drop as the ftail switch
Nunit4 unit4 nbias vss vss nmos_lvt l=20n nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf4 ftail t2 unit4 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm4 mtail t2b unit4 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ same drop as the ftail switch
Nunit5 unit5 nbias vss vss nmos_lvt l=20n nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf5 ftail t2 unit5 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm5 mtail t2b unit5 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ same drop as the ftail switch
Nunit6 unit6 nbias vss vss nmos_lvt l=20n nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf6 ftail t2 unit6 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm6 mtail t2b unit6 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ same drop as the ftail switch
Nunit7 unit7 nbias vss vss nmos_lvt l=20n nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf7 ftail t2 unit7 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm7 mtail t2b unit7 vss nmos_lvt l=20n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_perimeter} pdej={220*fin_perimeter} $ same drop as the ftail switch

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
