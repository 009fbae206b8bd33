* LSB weight trim: five binary sinks on the LSB stack's tail
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* One step is 8 fins, 40 uA or 1.6 % of a 2.5 mA unit. With tap_dac's 254-fin LSB main tail,
* code 15 gives the LSB stack its third of the current, a weight of one, and the register
* resets there. At ss a code moves the training signal by about 0.92 mV, so the level
* comparator's 3 sigma trip, the pad offset at ss and the boost loops' measured residue leave
* two codes spare at either end. A coarser step of 10 fins left the trained code 3 % of the
* weight from the far end's best at ss.
.subckt lsb_trim b0 b1 b2 b3 b4 tail nbias vss params: wiring=1

* sinks
Nsink0 s0 nbias vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one step, 5 uA a fin like the tap_dac sinks
Nsink1 s1 nbias vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ two steps
Nsink2 s2 nbias vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ four steps
Nsink3 s3 nbias vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ eight steps
Nsink4 s4 nbias vss vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ sixteen steps

* switches
Nswitch0 tail b0 s0 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ four times its sink, about 10 mV at ss like the tap_dac switches
Nswitch1 tail b1 s1 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ four times its sink
Nswitch2 tail b2 s2 vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ four times its sink
Nswitch3 tail b3 s3 vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ four times its sink
Nswitch4 tail b4 s4 vss nmos_lvt l=20n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_perimeter} pdej={512*fin_perimeter} $ four times its sink

* wire loads
Cws0 s0 vss {0.15f*cfac*wireload*wiring}
Cws1 s1 vss {0.15f*cfac*wireload*wiring}
Cws2 s2 vss {0.15f*cfac*wireload*wiring}
Cws3 s3 vss {0.15f*cfac*wireload*wiring}
Cws4 s4 vss {0.15f*cfac*wireload*wiring}
.ends lsb_trim
