* FFE tail DAC: fixed main tails of the two stacks and seven unit sinks steered by the code

* The architecture gives no vdd port. One is added for the inverters that make the code
* complements, so the cell still takes the plain 3-bit code (1 moves a unit to the legs). Every
* current splits 2:1 between the MSB and LSB segments. The main tails go to the stacks (mtail,
* ltail), and a unit that its bit leaves in the main path goes two thirds to mtail and a third
* to ltail. A steered unit goes to the MSB leg (ftail) in NRZ, and in PAM4 (mode high) its
* third goes to the LSB leg (lftail), so the tap subtracts the whole previous symbol.
.subckt tap_dac t0 t1 t2 mode mtail ltail ftail lftail nbias vdd vss params: wiring=1
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* code complements
Ninvp0 t0b t0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn0 t0b t0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvp1 t1b t1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn1 t1b t1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvp2 t2b t2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Ninvn2 t2b t2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size

* fixed main tails
* The gate comes from the replica stack in bias, which holds the sinks at the drain voltage the
* cscg leaves them, about 0.12 V at ss. The LSB stack's main tail is its third less 15 trim
* steps, which lsb_trim adds back at code 15.
Nmain mtail nbias vss vss nmos_lvt l=20n nfin=748 asej={748*fin_area} adej={748*fin_area} psej={748*fin_perimeter} pdej={748*fin_perimeter} $ two thirds of 5.61 mA at code 7, 5 uA a fin like the replica sink
Nlmain ltail nbias vss vss nmos_lvt l=20n nfin=239 asej={239*fin_area} adej={239*fin_area} psej={239*fin_perimeter} pdej={239*fin_perimeter} $ a third of 5.61 mA less 135 fins, lsb_trim's 15 steps of 9 fins

* mode complement and the steering of each bit's thirds
Nmodep modeb mode vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nmoden modeb mode vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nnorn0pa norn0 t0b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nnorn0pb t0n mode norn0 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nnorn0na t0n t0b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nnorn0nb t0n mode vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nnorl0pa norl0 t0b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl0pb t0l modeb norl0 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl0na t0l t0b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl0nb t0l modeb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn1pa norn1 t1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn1pb t1n mode norn1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn1na t1n t1b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn1nb t1n mode vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl1pa norl1 t1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl1pb t1l modeb norl1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl1na t1l t1b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl1nb t1l modeb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn2pa norn2 t2b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn2pb t2n mode norn2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn2na t2n t2b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorn2nb t2n mode vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl2pa norl2 t2b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl2pb t2l modeb norl2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl2na t2l t2b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate
Nnorl2nb t2l modeb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the first gate

* unit sinks, one for t0, two for t1, four for t2
* Each unit is two sinks. Two thirds go to ftail or mtail with the bit, and the last third goes
* to ltail when the bit is low, and to ftail in NRZ or lftail in PAM4 when it is high.
Nunit1 unit1 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ 0.18 mA, two thirds of a unit of 0.27 mA, so code 7 steers a quarter of the 7.5 mA
Nsteerf1 ftail t0 unit1 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ 10 mV at ss, so the unit sinks keep 0.1 V under the tails
Nsteerm1 mtail t0b unit1 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ same drop as the ftail switch
Nthird1 third1 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ the last third of the unit
Nthirdf1 ftail t0n third1 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ same density as the two-thirds switches
Nthirdl1 lftail t0l third1 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ same density as the two-thirds switches
Nthirdm1 ltail t0b third1 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ same density as the two-thirds switches
Nunit2 unit2 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ as unit 1
Nsteerf2 ftail t1 unit2 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nsteerm2 mtail t1b unit2 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nthird2 third2 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ as unit 1
Nthirdf2 ftail t1n third2 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdl2 lftail t1l third2 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdm2 ltail t1b third2 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nunit3 unit3 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ as unit 1
Nsteerf3 ftail t1 unit3 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nsteerm3 mtail t1b unit3 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nthird3 third3 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ as unit 1
Nthirdf3 ftail t1n third3 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdl3 lftail t1l third3 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdm3 ltail t1b third3 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nunit4 unit4 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ as unit 1
Nsteerf4 ftail t2 unit4 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nsteerm4 mtail t2b unit4 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nthird4 third4 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ as unit 1
Nthirdf4 ftail t2n third4 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdl4 lftail t2l third4 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdm4 ltail t2b third4 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nunit5 unit5 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ as unit 1
Nsteerf5 ftail t2 unit5 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nsteerm5 mtail t2b unit5 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nthird5 third5 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ as unit 1
Nthirdf5 ftail t2n third5 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdl5 lftail t2l third5 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdm5 ltail t2b third5 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nunit6 unit6 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ as unit 1
Nsteerf6 ftail t2 unit6 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nsteerm6 mtail t2b unit6 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nthird6 third6 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ as unit 1
Nthirdf6 ftail t2n third6 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdl6 lftail t2l third6 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdm6 ltail t2b third6 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nunit7 unit7 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ as unit 1
Nsteerf7 ftail t2 unit7 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nsteerm7 mtail t2b unit7 vss nmos_lvt l=20n nfin=147 asej={147*fin_area} adej={147*fin_area} psej={147*fin_perimeter} pdej={147*fin_perimeter} $ as unit 1
Nthird7 third7 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ as unit 1
Nthirdf7 ftail t2n third7 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdl7 lftail t2l third7 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1
Nthirdm7 ltail t2b third7 vss nmos_lvt l=20n nfin=73 asej={73*fin_area} adej={73*fin_area} psej={73*fin_perimeter} pdej={73*fin_perimeter} $ as unit 1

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
Cwl ltail vss {3f*cfac*wireload*wiring}
Cwlf lftail vss {3f*cfac*wireload*wiring}
Cwr1 third1 vss {0.15f*cfac*wireload*wiring}
Cwr2 third2 vss {0.15f*cfac*wireload*wiring}
Cwr3 third3 vss {0.15f*cfac*wireload*wiring}
Cwr4 third4 vss {0.15f*cfac*wireload*wiring}
Cwr5 third5 vss {0.15f*cfac*wireload*wiring}
Cwr6 third6 vss {0.15f*cfac*wireload*wiring}
Cwr7 third7 vss {0.15f*cfac*wireload*wiring}
Cwt0n t0n vss {0.15f*cfac*wireload*wiring}
Cwt0l t0l vss {0.15f*cfac*wireload*wiring}
Cwt1n t1n vss {0.15f*cfac*wireload*wiring}
Cwt1l t1l vss {0.15f*cfac*wireload*wiring}
Cwt2n t2n vss {0.15f*cfac*wireload*wiring}
Cwt2l t2l vss {0.15f*cfac*wireload*wiring}
.ends
