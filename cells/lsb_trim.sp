* LSB weight trim: five binary sinks on the LSB stack's tail
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* One step is 9 fins, 45 uA or 1.8 % of a 2.5 mA unit, so the trim spans -27 % and +28.8 % of a
* unit. With tap_dac's 239-fin LSB main tail, code 15 gives the LSB stack its third of the
* current, a weight of one, and the register resets there. The range is set at the outer
* level's low end, where a code moves the training signal least (0.89 mV with 8-fin steps at
* ss, 0.665 V, 105 C, R -15 %), so the level comparator's 3 sigma trip, the boost loops' residue
* and the crossings' spread still leave two codes spare at either end. A coarser step of 10
* fins left the trained code 3 % of the weight from the far end's best at ss.
.subckt lsb_trim b0 b1 b2 b3 b4 tail nbias vss params: wiring=1

* sinks
Nsink0 s0 nbias vss vss nmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ one step, 5 uA a fin like the tap_dac sinks
Nsink1 s1 nbias vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ two steps
Nsink2 s2 nbias vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ four steps
Nsink3 s3 nbias vss vss nmos_lvt l=20n nfin=72 asej={72*fin_area} adej={72*fin_area} psej={72*fin_perimeter} pdej={72*fin_perimeter} $ eight steps
Nsink4 s4 nbias vss vss nmos_lvt l=20n nfin=144 asej={144*fin_area} adej={144*fin_area} psej={144*fin_perimeter} pdej={144*fin_perimeter} $ sixteen steps

* switches
Nswitch0 tail b0 s0 vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ four times its sink, about 10 mV at ss like the tap_dac switches
Nswitch1 tail b1 s1 vss nmos_lvt l=20n nfin=72 asej={72*fin_area} adej={72*fin_area} psej={72*fin_perimeter} pdej={72*fin_perimeter} $ four times its sink
Nswitch2 tail b2 s2 vss nmos_lvt l=20n nfin=144 asej={144*fin_area} adej={144*fin_area} psej={144*fin_perimeter} pdej={144*fin_perimeter} $ four times its sink
Nswitch3 tail b3 s3 vss nmos_lvt l=20n nfin=288 asej={288*fin_area} adej={288*fin_area} psej={288*fin_perimeter} pdej={288*fin_perimeter} $ four times its sink
Nswitch4 tail b4 s4 vss nmos_lvt l=20n nfin=576 asej={576*fin_area} adej={576*fin_area} psej={576*fin_perimeter} pdej={576*fin_perimeter} $ four times its sink

* wire loads
Cws0 s0 vss {0.15f*cfac*wireload*wiring}
Cws1 s1 vss {0.15f*cfac*wireload*wiring}
Cws2 s2 vss {0.15f*cfac*wireload*wiring}
Cws3 s3 vss {0.15f*cfac*wireload*wiring}
Cws4 s4 vss {0.15f*cfac*wireload*wiring}
.ends lsb_trim
