* CS-CG main driver with a gain-boosted common gate
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Both CG devices share one gate, which an amplifier moves until the common tail sits at
* 0.189 vdd. That holds the tap_dac sinks at the drain voltage of their replica in bias, so
* the pad current follows the reference whatever the pad, the CS gate level or the FFE code
* do, and the pulled side's output resistance is multiplied by the loop gain. The loop is
* slow on purpose (the gate carries 2 pF), so the data does not move the gate.
.subckt cscg inp inn midp midn outp outn tail cgate nbias pbias vdd vss params: wiring=1

* common-source pair
Ncsp midn inp tail vss nmos_lvt l=20n nfin=850 asej={850*fin_area} adej={850*fin_area} psej={850*fin_perimeter} pdej={850*fin_perimeter} $ 0.13 V at 8.1 mA with its gate at 0.577 V, the gm3 high level at ss, which leaves the CG its 0.1 V
Ncsn midp inn tail vss nmos_lvt l=20n nfin=850 asej={850*fin_area} adej={850*fin_area} psej={850*fin_perimeter} pdej={850*fin_perimeter} $ matches Ncsp

* common-gate pair
Ncgp outp cgate midp vss nmos_slvt l=20n nfin=1200 asej={1200*fin_area} adej={1200*fin_area} psej={1200*fin_perimeter} pdej={1200*fin_perimeter} $ 6.9 uA a fin at 8.25 mA, so the gate stays under vdd - 0.1 V at ss with no more pad capacitance than it needs
Ncgn outn cgate midn vss nmos_slvt l=20n nfin=1200 asej={1200*fin_area} adej={1200*fin_area} psej={1200*fin_perimeter} pdej={1200*fin_perimeter} $ matches Ncgp

* tail target
Rtarget1 vdd target {5.68k*rfac}
Rtarget2 target vss {1.32k*rfac}

* tail and target, each lifted by a PMOS follower into the amplifier's input range
Nsensef vss tail sense vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 0.35 V lift
Nsenses sense pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ about 15 uA
Nreff vss target ref vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matches Nsensef
Nrefs ref pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ matches Nsenses

* boost amplifier, output on the shared gate
Nampa cgate sense acommon vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ a rising tail pulls the gate down
Nampb amirror ref acommon vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches Nampa
Nampt acommon nbias vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 40 uA
Nloada amirror amirror vdd vdd pmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ low source-gate voltage, so the balanced output sits near the 0.52 V the CG gate needs
Nloadb cgate amirror vdd vdd pmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ matches Nloada
Cgate cgate vss {2p*cfac} $ dominant pole of the loop, and holds the gate still against the edges

* wire
Cwmp midp vss {3f*cfac*wireload*wiring}
Cwmn midn vss {3f*cfac*wireload*wiring}
Cwop outp vss {3f*cfac*wireload*wiring}
Cwon outn vss {3f*cfac*wireload*wiring}
Cwg cgate vss {3f*cfac*wireload*wiring}
Cwt target vss {0.15f*cfac*wireload*wiring}
Cws sense vss {0.15f*cfac*wireload*wiring}
Cwr ref vss {0.15f*cfac*wireload*wiring}
Cwa acommon vss {0.15f*cfac*wireload*wiring}
Cwm amirror vss {0.15f*cfac*wireload*wiring}
.ends cscg
