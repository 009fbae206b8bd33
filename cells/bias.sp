* Bias: output-stage replica, reference mirrors and the swing reference
.subckt bias iref nbias pbias nswing vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* output-stage replica
* The replica sink is a 1:15 copy of the tap_dac and lsb_trim sinks, and iref is its gate and
* theirs. It carries five times the reference on five times the fins, which more than halves
* the pad current's spread from its own threshold offset. The reference comes in through
* Rsense, and the copy loop adds four times as much through Rcopy, a quarter of Rsense, by
* holding the far end of Rcopy at iref, so only that loop's offset enters the ratio. The drain
* loop moves the cascode's gate until the sink's drain sits at the cscg tail target, so the
* sinks carry 75 times the reference at the drain voltage they really see.
Rsense iref rin {1k*rfac} $ 0.1 V at the reference
Rcopy copy rin {0.25k*rfac} $ a quarter of Rsense
Nrcas rin rcgate rtail vss nmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ a fifth over 1/15 of a cscg CG side, so its gate, which Nccas shares, stays put with Rsense's 0.1 V off the drain
Nrsink rtail iref vss vss nmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ 1/15 of the tap_dac and lsb_trim sinks, 5 uA a fin
Npush copy pushgate pushsource vdd pmos_lvt l=20n nfin=200 asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter} $ four times the reference
Rpush vdd pushsource {0.25k*rfac} $ halves the copy loop's gain, for 17 dB of gain margin at ss instead of 8

* copy loop
* Both inputs sit at iref, so the pair is NMOS. The first stage's load and the second stage
* stand on 0.05 V of source resistance, which divides the load's offset by about two and keeps
* the stages balanced at every corner.
Ncopytail1 copycommon nbias copytail1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 10 uA from nbias, two in series for more area
Ncopytail2 copytail1 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Ncopytail1
Ncopya1 copydiode iref copya1 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ 5120 fins a side for 0.6 mV of offset, slvt so the common source stays at 0.19 V or more
Ncopya2 copya1 iref copya2 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopya1
Ncopya3 copya2 iref copya3 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopya1
Ncopya4 copya3 iref copya4 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopya1
Ncopya5 copya4 iref copya5 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopya1
Ncopya6 copya5 iref copya6 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopya1
Ncopya7 copya6 iref copya7 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopya1
Ncopya8 copya7 iref copycommon vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopya1
Ncopyb1 copyfirst copy copyb1 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyb2 copyb1 copy copyb2 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyb3 copyb2 copy copyb3 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyb4 copyb3 copy copyb4 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyb5 copyb4 copy copyb5 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyb6 copyb5 copy copyb6 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyb7 copyb6 copy copyb7 vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyb8 copyb7 copy copycommon vss nmos_slvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ matches Ncopya1
Ncopyloada1 copydiode copydiode copyloada1 vdd pmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ 640 fins a side
Ncopyloada2 copyloada1 copydiode copyloada vdd pmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ncopyloada1
Ncopyloadb1 copyfirst copydiode copyloadb1 vdd pmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ncopyloada1
Ncopyloadb2 copyloadb1 copydiode copyloadb vdd pmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ncopyloada1
Rcopyloada vdd copyloada {10k*rfac} $ 0.05 V
Rcopyloadb vdd copyloadb {10k*rfac} $ matches Rcopyloada
Ncopysecond1 pushgate copyfirst copysecond1 vdd pmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ 10 uA at the load's density
Ncopysecond2 copysecond1 copyfirst copysecond vdd pmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ as Ncopysecond1
Rcopysecond vdd copysecond {5k*rfac} $ 0.05 V like Rcopyloada
Ncopysink1 pushgate nbias copysink1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 10 uA from nbias, two in series as Ncopytail1
Ncopysink2 copysink1 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Ncopysink1
Ccopymiller pushgate copyzero {2p*cfac} $ dominant pole, over 80 degrees of phase margin at tt, ss and ff
Rcopyzero copyzero copyfirst {10k*rfac} $ just over 1/gm of the second stage with Rcopysecond, so little passes Ccopymiller forward

* replica drain loop
* An offset here moves the pad current by 0.2 % a mV at tt, so the loop is the two-stage
* amplifier of the cscg loops, whose PMOS pair reads the drain directly, on twice the area of
* the cscg MSB loop.
Rtarget1 vdd rtarget {56.8k*rfac} $ ten times the cscg divider, because the pair takes no current
Rtarget2 rtarget vss {13.2k*rfac}
Ndraintail1 draincommon pbias draintail1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ about 9 uA, two in series for more area
Ndraintail2 draintail1 pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Ndraintail1
Ndraina1 draindiode rtail draina1 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ 1280 fins a side, rvt so the sources sit high enough over the mirror
Ndraina2 draina1 rtail draina2 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndraina1
Ndraina3 draina2 rtail draina3 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndraina1
Ndraina4 draina3 rtail draincommon vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndraina1
Ndrainb1 drainfirst rtarget drainb1 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainb2 drainb1 rtarget drainb2 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainb3 drainb2 rtarget drainb3 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainb4 drainb3 rtarget draincommon vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainmirrora1 draindiode draindiode drainmirrora1 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ sized like the pair
Ndrainmirrora2 drainmirrora1 draindiode drainmirrora2 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndrainmirrora1
Ndrainmirrora3 drainmirrora2 draindiode drainmirrora3 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndrainmirrora1
Ndrainmirrora4 drainmirrora3 draindiode vss vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndrainmirrora1
Ndrainmirrorb1 drainfirst draindiode drainmirrorb1 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainmirrorb2 drainmirrorb1 draindiode drainmirrorb2 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainmirrorb3 drainmirrorb2 draindiode drainmirrorb3 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainmirrorb4 drainmirrorb3 draindiode vss vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainsecond rcgate drainfirst vss vss nmos_lvt l=20n nfin=176 asej={176*fin_area} adej={176*fin_area} psej={176*fin_perimeter} pdej={176*fin_perimeter} $ 10 uA at the mirror's density, so the first stage balances
Ndrainload rcgate drainloadgate vdd vdd pmos_lvt l=20n nfin=176 asej={176*fin_area} adej={176*fin_area} psej={176*fin_perimeter} pdej={176*fin_perimeter} $ 10 uA
Ndraindiode drainloadgate drainloadgate vdd vdd pmos_lvt l=20n nfin=176 asej={176*fin_area} adej={176*fin_area} psej={176*fin_perimeter} pdej={176*fin_perimeter} $ matches Ndrainload
Ndrainsink1 drainloadgate nbias drainsink1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 10 uA from nbias, two in series as Ndraintail1
Ndrainsink2 drainsink1 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Ndrainsink1
Cdrainmiller rcgate drainzero {1p*cfac} $ dominant pole, about 70 degrees of phase margin at tt, ss and ff
Rdrainzero drainzero drainfirst {1.5k*rfac} $ moves the Miller capacitor's zero into the left half plane
Crcgate rcgate vss {1p*cfac} $ second pole with Ndrainsecond
* Nothing in the cell carries current until rcgate rises, because pbias and nbias come from the
* copy under Nccas. Rstart lifts the gate at power-up, and its 1 uA moves the loop by under
* 0.1 mV afterwards.
Rstart vdd rcgate {250k*rfac}

* second copy into the pmos diode
* A plain copy of iref would sit 0.3 V higher in drain voltage than the replica sink and carry
* 10 to 20 % more, so pbias is fed through a cascode on the same gate.
Nccas pbias rcgate ctail vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 1/75 of a cscg CG side
Ncsink ctail iref vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ a fifth of Nrsink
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
Cwrt rtail vss {0.15f*cfac*wireload}
Cwri rin vss {0.15f*cfac*wireload}
Cwcy copy vss {0.15f*cfac*wireload}
Cwpg pushgate vss {0.15f*cfac*wireload}
Cwps pushsource vss {0.15f*cfac*wireload}
Cwcc copycommon vss {0.15f*cfac*wireload}
Cwcd copydiode vss {0.15f*cfac*wireload}
Cwcf copyfirst vss {0.15f*cfac*wireload}
Cwcla copyloada vss {0.15f*cfac*wireload}
Cwclb copyloadb vss {0.15f*cfac*wireload}
Cwcs copysecond vss {0.15f*cfac*wireload}
Cwcz copyzero vss {0.15f*cfac*wireload}
Cwdc draincommon vss {0.15f*cfac*wireload}
Cwdd draindiode vss {0.15f*cfac*wireload}
Cwdf drainfirst vss {0.15f*cfac*wireload}
Cwdl drainloadgate vss {0.15f*cfac*wireload}
Cwdz drainzero vss {0.15f*cfac*wireload}
Cwct ctail vss {0.15f*cfac*wireload}
Cwse sense vss {0.15f*cfac*wireload}
Cwsr sref vss {0.15f*cfac*wireload}
Cwcp pull vss {0.15f*cfac*wireload}
Cwcg cascgate vss {0.15f*cfac*wireload}
Cwa acommon vss {0.15f*cfac*wireload}
Cwd adiode vss {0.15f*cfac*wireload}
.ends
