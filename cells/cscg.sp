* CS-CG output cell: the MSB and LSB stacks of the two driver segments on one pad net
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The MSB stack carries two thirds of the tail and the LSB stack one third, each switched fully
* by its own segment's gm3, so the pad current is the sum of two currents and the four PAM4
* levels are set by the tails and the termination. Both drain pairs share the pads, so the pads
* carry one set of wire loads and the full cell's width split 2:1.
* Each stack's CG pair shares one gate, which an amplifier moves until the stack's common tail
* sits where it should. That holds the tap_dac sinks at the drain voltage of their replica in bias,
* so the pad current follows the reference whatever the pad, the CS gate level or the FFE code
* do, and the pulled side's output resistance is multiplied by the loop gain. The loops are slow
* on purpose (unity gain under 30 MHz at tt, ss and ff), so the data does not move the gates.
* The MSB loop holds its tail at 0.189 vdd and the LSB loop holds ltail at the MSB tail itself.
* A loop's offset moves its tail and, through the sinks' output conductance, the stack's current,
* so the offset between the two tails is an error of the LSB weight, about 0.28 % a mV at tt,
* 0.64 % at ss and 0.15 % at ff. The MSB loop's own offset moves both tails alike and leaves the
* weight alone.
* With the tail held, the CS drop is whatever its gate level leaves between the tail and the
* midpoint, and the right level moves with process and with the CS current far more than gm3's
* own levels do. A third loop therefore sets the CS gate level. It holds cgate at the gate of a CG
* replica standing on a divider at 0.43 vdd, so the pulled midpoint sits where the replica puts
* it whatever the corner, the FFE code or the pad current, and the CS keeps about 0.1 V at ss.
* It acts by drawing a common current out of both outputs of each gm3 through their loads. It
* can only lower the gm3 levels, so gm3 is sized to rise above what the CS needs.
.subckt cscg inp inn linp linn midp midn lmidp lmidn outp outn tail ltail cgate lcgate nbias pbias vdd vss
+ params: wiring=1

* MSB common-source pair
Ncsp midn inp tail vss nmos_lvt l=20n nfin=567 asej={567*fin_area} adej={567*fin_area} psej={567*fin_perimeter} pdej={567*fin_perimeter} $ two thirds of 850 fins, about 0.1 V at 4.9 mA with the gate where the level loop puts it
Ncsn midp inn tail vss nmos_lvt l=20n nfin=567 asej={567*fin_area} adej={567*fin_area} psej={567*fin_perimeter} pdej={567*fin_perimeter} $ matches Ncsp

* MSB common-gate pair
Ncgp outp cgate midp vss nmos_slvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ two thirds of 1200 fins, 6.9 uA a fin, so the gate stays under vdd - 0.1 V at ss with no more pad capacitance than it needs
Ncgn outn cgate midn vss nmos_slvt l=20n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_perimeter} pdej={800*fin_perimeter} $ matches Ncgp

* LSB common-source pair
Nlcsp lmidn linp ltail vss nmos_lvt l=20n nfin=283 asej={283*fin_area} adej={283*fin_area} psej={283*fin_perimeter} pdej={283*fin_perimeter} $ a third of 850 fins, at the MSB pair's current density
Nlcsn lmidp linn ltail vss nmos_lvt l=20n nfin=283 asej={283*fin_area} adej={283*fin_area} psej={283*fin_perimeter} pdej={283*fin_perimeter} $ matches Nlcsp

* LSB common-gate pair
Nlcgp outp lcgate lmidp vss nmos_slvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perimeter} pdej={400*fin_perimeter} $ a third of 1200 fins, at the MSB pair's current density
Nlcgn outn lcgate lmidn vss nmos_slvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perimeter} pdej={400*fin_perimeter} $ matches Nlcgp

* tail target and the filtered tails
Rtarget1 vdd target {5.68k*rfac}
Rtarget2 target vss {1.32k*rfac}
Rmsense tail msense {5k*rfac} $ keeps the pairs' gate capacitance off the tail at the edges, a pole near 300 MHz
Rlsense ltail lsense {5k*rfac} $ matches Rmsense

* MSB loop, held to the tail target
* Each loop is a two-stage amplifier. A PMOS pair reads the tails directly, so no follower
* stands in the path, and its stacks have the area of long devices at a current density well
* clear of the leakage at ss. The second stage lifts the output to the CG gate, and the Miller
* capacitor keeps unity gain near 14 MHz at tt and 27 MHz at ff.
Nampt1 acommon pbias at1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ about 9 uA, two in series for more area, because this current against the second stage's sets the balance
Nampt2 at1 pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Nampt1
Nampa1 adiode msense pa1 vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ 640 fins in all, rvt so the sources sit high enough over the mirror. Its offset moves both tails alike, so it takes a sixth of the LSB pair's area
Nampa2 pa1 msense pa2 vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ as Nampa1
Nampa3 pa2 msense pa3 vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ as Nampa1
Nampa4 pa3 msense acommon vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ as Nampa1
Nampb1 ax target pb1 vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nampa1
Nampb2 pb1 target pb2 vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nampa1
Nampb3 pb2 target pb3 vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nampa1
Nampb4 pb3 target acommon vdd pmos_rvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nampa1
Nmira1 adiode adiode ma1 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ sized like the pair, whose gm it matches in weak inversion
Nmira2 ma1 adiode ma2 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ as Nmira1
Nmira3 ma2 adiode ma3 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ as Nmira1
Nmira4 ma3 adiode vss vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ as Nmira1
Nmirb1 ax adiode mb1 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nmira1
Nmirb2 mb1 adiode mb2 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nmira1
Nmirb3 mb2 adiode mb3 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nmira1
Nmirb4 mb3 adiode vss vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ matches Nmira1
Nout cgate ax vss vss nmos_lvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ 20 uA at about the mirror's current density, twice the LSB stage for twice the gate capacitor
Nload cgate pgate vdd vdd pmos_lvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ 20 uA in weak inversion, so cgate can rise to vdd - 0.1 V
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_perimeter} pdej={192*fin_perimeter} $ matches Nload
Npsink1 pgate nbias ps1 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 20 uA from nbias, two in series as Nampt1
Npsink2 ps1 nbias vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as Npsink1
Cmiller cgate azero {1p*cfac} $ dominant pole, over 70 degrees of phase margin at tt, ss and ff
Rzero azero ax {1.5k*rfac} $ moves the Miller capacitor's zero into the left half plane
Cgate cgate vss {2p*cfac} $ second pole with Nout, and holds the gate still against the edges

* clamp of the MSB gate
* At 10 % over current a tail held at its target would leave the CG under 0.1 V, so the gate is
* clamped and the sinks give way instead. The clamp is a diode-connected copy of the CG on a
* divider, so the pulled midpoint can rise no further than that divider at the slow and the fast
* corners alike, where a clamp at a fixed distance under vdd sat about 30 mV too high at ff_hot. The
* LSB loop needs no clamp, because it follows the MSB tail down.
Nclamp cgate cgate limit vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ takes the second stage's 20 uA near the CG's density, 8 to 11 uA at the design current
Rlimit1 vdd limit {2.24k*rfac} $ limit at 0.44 vdd and rbase at 0.43 vdd, 1 kohm seen from each
Rlimit2 limit rbase {40*rfac}
Rlimit3 rbase vss {1.72k*rfac}

* CS gate level loop
* The replica's gate is the target for cgate. The amplifier pulls levelout down when cgate sits
* under it, which opens the push device and the common sinks on the CS gates. Clevel is the
* dominant pole. The loop is fastest at ff_hot, where the CS runs saturated and the gate level
* moves cgate most: a step of FFE code there settles in about 250 ns with some overshoot, and in
* 430 ns with none at ss.
Nrepsource cgref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ about 6 uA from pbias
Nreplica cgref cgref rbase vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ CG flavour, its Vgs sets the target over rbase
Nlevela leveldiode cgate levelcommon vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ weak inversion at 0.6 uA
Nlevelb levelout cgref levelcommon vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ matches Nlevela
Nleveltail1 levelcommon nbias levelt1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ four in series for about 1.3 uA, a low gm against Clevel
Nleveltail2 levelt1 nbias levelt2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as Nleveltail1
Nleveltail3 levelt2 nbias levelt3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as Nleveltail1
Nleveltail4 levelt3 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as Nleveltail1
Nleveldiode leveldiode leveldiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror load
Nlevelmirror levelout leveldiode vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ matches Nleveldiode
Clevel levelout vdd {10p*cfac}
Nlevelpush levelgate levelout vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ up to 30 uA at ff_hot, where the sinks draw the most
Nlevelgate levelgate levelgate vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 1:32 into the MSB sinks
Nshiftp inp levelgate vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ 0.1 mA at ss to 0.8 mA at ff_hot through the 283-ohm gm3 load
Nshiftn inn levelgate vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ matches Nshiftp
Nlshiftp linp levelgate vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ half, for the LSB gm3's double load, so both segments move alike
Nlshiftn linn levelgate vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ matches Nlshiftp

* LSB loop, held to the MSB tail
Nlampt1 lacommon pbias lat1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ about 9 uA, two in series for more area, because this current against the second stage's sets the balance
Nlampt2 lat1 pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Nlampt1
Nlampa1 ladiode lsense lpa1 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ 3840 fins in all for 0.5 mV of offset, rvt so the sources sit high enough over the mirror
Nlampa2 lpa1 lsense lpa2 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlampa1
Nlampa3 lpa2 lsense lpa3 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlampa1
Nlampa4 lpa3 lsense lpa4 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlampa1
Nlampa5 lpa4 lsense lpa5 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlampa1
Nlampa6 lpa5 lsense lpa6 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlampa1
Nlampa7 lpa6 lsense lpa7 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlampa1
Nlampa8 lpa7 lsense lacommon vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlampa1
Nlampb1 lax msense lpb1 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlampb2 lpb1 msense lpb2 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlampb3 lpb2 msense lpb3 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlampb4 lpb3 msense lpb4 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlampb5 lpb4 msense lpb5 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlampb6 lpb5 msense lpb6 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlampb7 lpb6 msense lpb7 vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlampb8 lpb7 msense lacommon vdd pmos_rvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlampa1
Nlmira1 ladiode ladiode lma1 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ sized like the pair, whose gm it matches in weak inversion, so its offset counts as fully
Nlmira2 lma1 ladiode lma2 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlmira1
Nlmira3 lma2 ladiode lma3 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlmira1
Nlmira4 lma3 ladiode lma4 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlmira1
Nlmira5 lma4 ladiode lma5 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlmira1
Nlmira6 lma5 ladiode lma6 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlmira1
Nlmira7 lma6 ladiode lma7 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlmira1
Nlmira8 lma7 ladiode vss vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ as Nlmira1
Nlmirb1 lax ladiode lmb1 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlmirb2 lmb1 ladiode lmb2 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlmirb3 lmb2 ladiode lmb3 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlmirb4 lmb3 ladiode lmb4 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlmirb5 lmb4 ladiode lmb5 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlmirb6 lmb5 ladiode lmb6 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlmirb7 lmb6 ladiode lmb7 vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlmirb8 lmb7 ladiode vss vss nmos_lvt l=20n nfin=480 asej={480*fin_area} adej={480*fin_area} psej={480*fin_perimeter} pdej={480*fin_perimeter} $ matches Nlmira1
Nlout lcgate lax vss vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ 10 uA at about the mirror's current density, so the balance needs little input
Nlload lcgate lpgate vdd vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ 10 uA in weak inversion, so lcgate can rise to vdd - 0.1 V
Nlpdiode lpgate lpgate vdd vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ matches Nlload
Nlpsink1 lpgate nbias lps1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 10 uA from nbias, two in series as Nlampt1
Nlpsink2 lps1 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as Nlpsink1
Clmiller lcgate lazero {1p*cfac} $ as Cmiller
Rlzero lazero lax {3k*rfac} $ as Rzero
Clgate lcgate vss {1p*cfac} $ half the MSB gate's, for half its CG's coupling from the edges

* wire
Cwmp midp vss {3f*cfac*wireload*wiring}
Cwmn midn vss {3f*cfac*wireload*wiring}
Cwlmp lmidp vss {3f*cfac*wireload*wiring}
Cwlmn lmidn vss {3f*cfac*wireload*wiring}
Cwop outp vss {3f*cfac*wireload*wiring}
Cwon outn vss {3f*cfac*wireload*wiring}
Cwg cgate vss {3f*cfac*wireload*wiring}
Cwlg lcgate vss {3f*cfac*wireload*wiring}
Cwt target vss {0.15f*cfac*wireload*wiring}
Cwc limit vss {0.15f*cfac*wireload*wiring}
Cwrb rbase vss {0.15f*cfac*wireload*wiring}
Cwcr cgref vss {0.15f*cfac*wireload*wiring}
Cwlevc levelcommon vss {0.15f*cfac*wireload*wiring}
Cwlevd leveldiode vss {0.15f*cfac*wireload*wiring}
Cwlevo levelout vss {0.15f*cfac*wireload*wiring}
Cwlevg levelgate vss {0.15f*cfac*wireload*wiring}
Cwms msense vss {0.15f*cfac*wireload*wiring}
Cwls lsense vss {0.15f*cfac*wireload*wiring}
Cwa acommon vss {0.15f*cfac*wireload*wiring}
Cwla lacommon vss {0.15f*cfac*wireload*wiring}
Cwd adiode vss {0.15f*cfac*wireload*wiring}
Cwld ladiode vss {0.15f*cfac*wireload*wiring}
Cwx ax vss {0.15f*cfac*wireload*wiring}
Cwlx lax vss {0.15f*cfac*wireload*wiring}
Cwp pgate vss {0.15f*cfac*wireload*wiring}
Cwlp lpgate vss {0.15f*cfac*wireload*wiring}
Cwz azero vss {0.15f*cfac*wireload*wiring}
Cwlz lazero vss {0.15f*cfac*wireload*wiring}
.ends cscg
