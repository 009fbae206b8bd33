* Bias: output-stage replica, reference mirrors and the swing reference
.subckt bias iref nbias pbias nswing vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* output-stage replica
* The reference current flows through a cascode into a 1:75 copy of the tap_dac sinks, and
* iref is both its input and the gate of every tap_dac sink. An amplifier moves the cascode's
* gate until the copy's drain sits at the cscg's tail target, so the sinks carry 75 times the
* reference at the drain voltage they really see.
Nrcas iref rcgate rtail vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 1/75 of a cscg CG side
Nrsink rtail iref vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ 1/75 of the tap_dac sinks

* replica drain loop
* Its offset moves every sink alike, so it sets the pad current to a few percent and leaves the
* PAM4 levels' ratio alone. A follower amplifier, the first cscg loop's, is enough for that.
Rtarget1 vdd rtarget {5.68k*rfac}
Rtarget2 rtarget vss {1.32k*rfac}
Nself vss rtail rsense vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 0.35 V lift into the amplifier's input range
Nsels rsense pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as its source
Nreff vss rtarget rref vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matches Nself
Nrefs rref pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ matches Nsels
Nampa rcgate rsense racommon vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ a rising drain pulls the cascode gate down
Nampb ramirror rref racommon vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches Nampa
Nampt racommon nbias vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 40 uA
Nloada ramirror ramirror vdd vdd pmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ low source-gate voltage, so the balanced output sits near the cascode gate's level
Nloadb rcgate ramirror vdd vdd pmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ matches Nloada
Crcgate rcgate vss {0.2p*cfac}

* second copy into the pmos diode
* A plain copy of iref would sit 0.3 V higher in drain voltage than the replica sink and carry
* 10 to 20 % more, so pbias is fed through a cascode on the same gate.
Nccas pbias rcgate ctail vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches Nrcas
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
* The swing tails sit at 0.15 to 0.3 V of drain, so the device that sets nswing sits under a
* cascode at about 0.2 V too. At 0.43 V it carried up to 30 % more than the tails at hot slow
* corners with low resistors.
Ncasc sense cascgate pull vss nmos_slvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ 10 uA a fin, 0.28 V gate-source at ss
Npull pull nswing vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ 100 uA at tt
Rcasctop vdd cascgate {8k*rfac}
Rcascbottom cascgate vss {20k*rfac}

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
Cwrg rcgate vss {0.15f*cfac*wireload}
Cwtg rtarget vss {0.15f*cfac*wireload}
Cwrs rsense vss {0.15f*cfac*wireload}
Cwrr rref vss {0.15f*cfac*wireload}
Cwra racommon vss {0.15f*cfac*wireload}
Cwram ramirror vss {0.15f*cfac*wireload}
Cwrt rtail vss {0.15f*cfac*wireload}
Cwct ctail vss {0.15f*cfac*wireload}
Cwse sense vss {0.15f*cfac*wireload}
Cwsr sref vss {0.15f*cfac*wireload}
Cwcp pull vss {0.15f*cfac*wireload}
Cwcg cascgate vss {0.15f*cfac*wireload}
Cwa acommon vss {0.15f*cfac*wireload}
Cwd adiode vss {0.15f*cfac*wireload}
.ends
