* Bias: output-stage replica, reference mirrors and the swing reference
.subckt bias iref nbias pbias nswing vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* output-stage replica
* The reference current flows down a 1:90 copy of the driver stack (CG, CS on, sink), and
* iref is both its input and the gate of every tap_dac sink. The sink then sets its gate at
* the drain voltage the real tails sit at, about 0.1 V at tt and under 0.05 V at ss.
Nrcg iref cggate rmid vss nmos_lvt l=20n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_perimeter} pdej={13*fin_perimeter} $ 1/90 of a cscg CG side
Nrcs rmid csgate rtail vss nmos_rvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ 1/90 of a cscg CS side, held on
Nrsink rtail iref vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 1/90 of the tap_dac sinks at code 0
Rcgtop vdd cggate {20k*rfac}
Rcgbottom cggate vss {80k*rfac}
Rcstop vdd csgate {1.8k*rfac}
Rcsbottom csgate vss {40k*rfac}

* second replica into the pmos diode
* A plain copy of iref would sit 0.3 V higher in drain voltage than the replica sink and carry
* 10 to 20 % more, so pbias is fed through the same stack.
Nccg pbias cggate cmid vss nmos_lvt l=20n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_perimeter} pdej={13*fin_perimeter} $ matches Nrcg
Nccs cmid csgate ctail vss nmos_rvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ matches Nrcs
Ncsink ctail iref vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ matches Nrsink
Npdiode pbias pbias vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ pbias reference, 10 uA a fin

* nbias diode fed from the pmos side
Npcopy nbias pbias vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ two fins over 1:1 for its lower source-drain voltage
Nndiode nbias nbias vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ nbias reference, 10 uA a fin

* swing reference
* The loop holds 0.357 vdd across Rvr, so a tail on nswing carries a current that scales with
* vdd over rfac, and a load of the same kind keeps its swing at every corner.
Rdtop vdd sref {9k*rfac}
Rdbottom sref vss {16.2k*rfac}
Rvr vdd sense {2.5k*rfac}
Npull sense nswing vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ 100 uA at tt, so nswing equals nbias there

* error amplifier
Natail acommon nbias vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 40 uA
Na1 adiode sense acommon vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ inputs near 0.45 V
Na2 nswing sref acommon vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ matches Na1
Na3 adiode adiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror load
Na4 nswing adiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matches Na3

* Tail drains kick the gate nets through their gate-drain overlap, so each carries its own
* decoupling capacitor. On nswing it is also the loop's dominant pole.
Cnbias nbias vss {1p*cfac}
Cpbias pbias vdd {0.5p*cfac}
Ciref iref vss {1p*cfac}
Cnswing nswing vss {2p*cfac}

* wire loads
Cwn nbias vss {3f*cfac*wireload}
Cwp pbias vss {3f*cfac*wireload}
Cwi iref vss {3f*cfac*wireload}
Cws nswing vss {3f*cfac*wireload}
Cwcg cggate vss {0.15f*cfac*wireload}
Cwcs csgate vss {0.15f*cfac*wireload}
Cwrm rmid vss {0.15f*cfac*wireload}
Cwrt rtail vss {0.15f*cfac*wireload}
Cwcm cmid vss {0.15f*cfac*wireload}
Cwct ctail vss {0.15f*cfac*wireload}
Cwse sense vss {0.15f*cfac*wireload}
Cwsr sref vss {0.15f*cfac*wireload}
Cwa acommon vss {0.15f*cfac*wireload}
Cwd adiode vss {0.15f*cfac*wireload}
.ends
