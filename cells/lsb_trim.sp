* LSB weight trim: five binary sinks on the LSB stack's tail
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* One step is 10 fins, 50 uA or 2 % of a 2.5 mA unit. With tap_dac's 224-fin LSB main tail,
* code 15 gives the LSB stack its third of the current, a weight of one, and the register
* resets there. The step is set by the level training at ss, where a code moves the training
* signal by about 1.15 mV. A smaller step leaves too few codes at either end for the level
* comparator's 3 sigma offset, the pad offset at ss and the boost loops' residue.
.subckt lsb_trim b0 b1 b2 b3 b4 tail nbias vss params: wiring=1

* sinks
Nsink0 s0 nbias vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ one step, 5 uA a fin like the tap_dac sinks
Nsink1 s1 nbias vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ two steps
Nsink2 s2 nbias vss vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter} $ four steps
Nsink3 s3 nbias vss vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ eight steps
Nsink4 s4 nbias vss vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ sixteen steps

* switches
Nswitch0 tail b0 s0 vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perimeter} pdej={40*fin_perimeter} $ four times its sink, about 10 mV at ss like the tap_dac switches
Nswitch1 tail b1 s1 vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ four times its sink
Nswitch2 tail b2 s2 vss nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter} $ four times its sink
Nswitch3 tail b3 s3 vss nmos_lvt l=20n nfin=320 asej={320*fin_area} adej={320*fin_area} psej={320*fin_perimeter} pdej={320*fin_perimeter} $ four times its sink
Nswitch4 tail b4 s4 vss nmos_lvt l=20n nfin=640 asej={640*fin_area} adej={640*fin_area} psej={640*fin_perimeter} pdej={640*fin_perimeter} $ four times its sink

* wire loads
Cws0 s0 vss {0.15f*cfac*wireload*wiring}
Cws1 s1 vss {0.15f*cfac*wireload*wiring}
Cws2 s2 vss {0.15f*cfac*wireload*wiring}
Cws3 s3 vss {0.15f*cfac*wireload*wiring}
Cws4 s4 vss {0.15f*cfac*wireload*wiring}
.ends lsb_trim
