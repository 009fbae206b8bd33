* Bias: output-stage replica, reference mirrors and the swing reference
.subckt bias iref nbias pbias nswing vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* output-stage replica
* The replica sink copies the tap_dac and lsb_trim sinks on their own gate, iref, at their
* current density and drain voltage, and carries twenty references. The feed stacks carry its
* current, and the copy stack a twentieth of it, which the turn stacks take out of iref. So iref
* settles where the replica carries twenty references, and only the offsets of these stacks
* enter the ratio. They are long stacks on 0.1 to 0.15 V of resistor, which divides their offsets
* by two to three.
Nrcas feed rcgate rtail vss nmos_slvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ a cscg CG side over 3.75, 6.25 uA a fin
Nrsink rtail iref vss vss nmos_lvt l=20n nfin=397 asej={397*fin_area} adej={397*fin_area} psej={397*fin_perimeter} pdej={397*fin_perimeter} $ 2 mA, 3.78 to 1 under the 1500 fins of the sinks, which centres the pad current over the corners
* Each feed stack has its own resistor. A single wide stack on vdd drove its first inner node to
* tens of volts in the first step of gmin stepping, and the models returned NaN.
Rfeeda vdd feedsourcea {200*rfac} $ 0.1 V at five references
Nfeeda1 feeda1 feed feedsourcea vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ five copy stacks wide
Nfeeda2 feeda2 feed feeda1 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeeda3 feeda3 feed feeda2 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeeda4 feeda4 feed feeda3 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeeda5 feeda5 feed feeda4 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeeda6 feeda6 feed feeda5 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeeda7 feeda7 feed feeda6 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeeda8 feed feed feeda7 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Rfeedb vdd feedsourceb {200*rfac} $ as Rfeeda
Nfeedb1 feedb1 feed feedsourceb vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedb2 feedb2 feed feedb1 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedb3 feedb3 feed feedb2 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedb4 feedb4 feed feedb3 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedb5 feedb5 feed feedb4 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedb6 feedb6 feed feedb5 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedb7 feedb7 feed feedb6 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedb8 feed feed feedb7 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Rfeedc vdd feedsourcec {200*rfac} $ as Rfeeda
Nfeedc1 feedc1 feed feedsourcec vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedc2 feedc2 feed feedc1 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedc3 feedc3 feed feedc2 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedc4 feedc4 feed feedc3 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedc5 feedc5 feed feedc4 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedc6 feedc6 feed feedc5 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedc7 feedc7 feed feedc6 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedc8 feed feed feedc7 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Rfeedd vdd feedsourced {200*rfac} $ as Rfeeda
Nfeedd1 feedd1 feed feedsourced vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedd2 feedd2 feed feedd1 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedd3 feedd3 feed feedd2 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedd4 feedd4 feed feedd3 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedd5 feedd5 feed feedd4 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedd6 feedd6 feed feedd5 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedd7 feedd7 feed feedd6 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Nfeedd8 feed feed feedd7 vdd pmos_lvt l=20n nfin=4000 asej={4000*fin_area} adej={4000*fin_area} psej={4000*fin_perimeter} pdej={4000*fin_perimeter} $ as Nfeeda1
Rcopy vdd copysource {1k*rfac} $ five times Rfeeda
Ncopy1 copy1 feed copysource vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ the reference on eight in series, lvt so the feed stacks, drained at their own gate, stay saturated when hot
Ncopy2 copy2 feed copy1 vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ as Ncopy1
Ncopy3 copy3 feed copy2 vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ as Ncopy1
Ncopy4 copy4 feed copy3 vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ as Ncopy1
Ncopy5 copy5 feed copy4 vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ as Ncopy1
Ncopy6 copy6 feed copy5 vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ as Ncopy1
Ncopy7 copy7 feed copy6 vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ as Ncopy1
Ncopy8 turn feed copy7 vdd pmos_lvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ as Ncopy1
Nturn1 turn turn turn1 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ slvt, so turn sits near iref and both N stacks see one drain voltage
Nturn2 turn1 turn turn2 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ as Nturn1
Nturn3 turn2 turn turn3 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ as Nturn1
Nturn4 turn3 turn turn4 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ as Nturn1
Nturn5 turn4 turn turn5 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ as Nturn1
Nturn6 turn5 turn turn6 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ as Nturn1
Nturn7 turn6 turn turn7 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ as Nturn1
Nturn8 turn7 turn turnsource vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ as Nturn1
Rturn turnsource vss {1.5k*rfac} $ 0.15 V at the reference
Nrefsink1 iref turn refsink1 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Nrefsink2 refsink1 turn refsink2 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Nrefsink3 refsink2 turn refsink3 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Nrefsink4 refsink3 turn refsink4 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Nrefsink5 refsink4 turn refsink5 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Nrefsink6 refsink5 turn refsink6 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Nrefsink7 refsink6 turn refsink7 vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Nrefsink8 refsink7 turn refsource vss nmos_slvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ matches Nturn1
Rrefsink refsource vss {1.5k*rfac} $ matches Rturn

* replica drain loop
* A two-stage amplifier like the cscg loops', whose PMOS pair reads the replica's drain directly.
* Its bias is a tenth of the reference from turn. From pbias, which Nccas feeds on rcgate, the
* second stage's load closed a loop of positive gain, and gmin stepping stopped on it.
Rtarget1 vdd rtarget {56.8k*rfac} $ ten times the cscg divider, because the pair takes no current
Rtarget2 rtarget vss {13.2k*rfac}
Nampsink1 ampdiode turn ampsink1 vss nmos_slvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_perimeter} pdej={26*fin_perimeter} $ a tenth of the reference at Nturn1's density
Nampsink2 ampsink1 turn ampsink2 vss nmos_slvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_perimeter} pdej={26*fin_perimeter} $ as Nampsink1
Nampsink3 ampsink2 turn ampsink3 vss nmos_slvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_perimeter} pdej={26*fin_perimeter} $ as Nampsink1
Nampsink4 ampsink3 turn ampsource vss nmos_slvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_perimeter} pdej={26*fin_perimeter} $ as Nampsink1
Rampsink ampsource vss {15k*rfac} $ ten times Rturn
Nampdiode1 ampdiode1 ampdiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 10 uA
Nampdiode2 ampdiode ampdiode ampdiode1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as Nampdiode1
Ndraintail1 draintail1 ampdiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matches Nampdiode1
Ndraintail2 draincommon ampdiode draintail1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as Ndraintail1
Ndraina1 draina1 rtail draincommon vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ 1280 fins a side, rvt so the sources sit high enough over the mirror
Ndraina2 draina2 rtail draina1 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndraina1
Ndraina3 draina3 rtail draina2 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndraina1
Ndraina4 draindiode rtail draina3 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndraina1
Ndrainb1 drainb1 rtarget draincommon vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainb2 drainb2 rtarget drainb1 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainb3 drainb3 rtarget drainb2 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainb4 drainfirst rtarget drainb3 vdd pmos_rvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndraina1
Ndrainmirrora1 draindiode draindiode drainmirrora1 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ sized like the pair
Ndrainmirrora2 drainmirrora1 draindiode drainmirrora2 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndrainmirrora1
Ndrainmirrora3 drainmirrora2 draindiode drainmirrora3 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndrainmirrora1
Ndrainmirrora4 drainmirrora3 draindiode vss vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ as Ndrainmirrora1
Ndrainmirrorb1 drainfirst draindiode drainmirrorb1 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainmirrorb2 drainmirrorb1 draindiode drainmirrorb2 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainmirrorb3 drainmirrorb2 draindiode drainmirrorb3 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainmirrorb4 drainmirrorb3 draindiode vss vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ matches Ndrainmirrora1
Ndrainsecond1 rcgate drainfirst drainsecond1 vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter} $ four times a mirror side's current at its density, so the first stage balances at every corner
Ndrainsecond2 drainsecond1 drainfirst drainsecond2 vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter} $ as Ndrainsecond1
Ndrainsecond3 drainsecond2 drainfirst drainsecond3 vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter} $ as Ndrainsecond1
Ndrainsecond4 drainsecond3 drainfirst vss vss nmos_lvt l=20n nfin=1280 asej={1280*fin_area} adej={1280*fin_area} psej={1280*fin_perimeter} pdej={1280*fin_perimeter} $ as Ndrainsecond1
Ndrainload1 drainload1 ampdiode vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ twice the tail
Ndrainload2 rcgate ampdiode drainload1 vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ as Ndrainload1
Cdrainmiller rcgate drainzero {1p*cfac} $ dominant pole, 80 degrees of phase margin or more at tt, ss and ff
Rdrainzero drainzero drainfirst {3k*rfac} $ moves the Miller capacitor's zero into the left half plane
Crcgate rcgate vss {1p*cfac} $ second pole with Ndrainsecond1
* With no bias, ampdiode sits near vdd and Nstart lifts rcgate, so the replica can take current
* when the reference arrives. Running, ampdiode sits under rcgate and Nstart is off.
Nstart vdd ampdiode rcgate vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ start-up

* second copy into the pmos diode
* A plain copy of iref would sit 0.3 V higher in drain voltage than the replica sink and carry
* 10 to 20 % more, so pbias is fed through a cascode on the same gate.
Nccas pbias rcgate ctail vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ at Nrcas's density
Ncsink ctail iref vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ the reference at the sinks' density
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
Cwfe feed vss {0.15f*cfac*wireload}
Cwfa feedsourcea vss {0.15f*cfac*wireload}
Cwfb feedsourceb vss {0.15f*cfac*wireload}
Cwfc feedsourcec vss {0.15f*cfac*wireload}
Cwfd feedsourced vss {0.15f*cfac*wireload}
Cwcs copysource vss {0.15f*cfac*wireload}
Cwtu turn vss {0.15f*cfac*wireload}
Cwts turnsource vss {0.15f*cfac*wireload}
Cwrf refsource vss {0.15f*cfac*wireload}
Cwad ampdiode vss {0.15f*cfac*wireload}
Cwas ampsource vss {0.15f*cfac*wireload}
Cwdc draincommon vss {0.15f*cfac*wireload}
Cwdd draindiode vss {0.15f*cfac*wireload}
Cwdf drainfirst vss {0.15f*cfac*wireload}
Cwdz drainzero vss {0.15f*cfac*wireload}
Cwct ctail vss {0.15f*cfac*wireload}
Cwse sense vss {0.15f*cfac*wireload}
Cwsr sref vss {0.15f*cfac*wireload}
Cwcp pull vss {0.15f*cfac*wireload}
Cwcg cascgate vss {0.15f*cfac*wireload}
Cwa acommon vss {0.15f*cfac*wireload}
Cwd adiode vss {0.15f*cfac*wireload}
.ends
