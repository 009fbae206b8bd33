* Current-steering summer of the MSB and LSB main muxes into gm1

* In PAM4 the MSB pair has two units of tail current and the LSB pair one unit times the trim,
* on one pair of loads, so the output takes four levels. The outer level is held to about 40 %
* of the NRZ swing, where the gm chain and the output stack are still nearly straight. In NRZ
* the extra sink and the LSB sinks join the MSB pair, so gm1 sees the swing the main mux gave
* it before. One trim step is about half a fin, 2.9 % of a unit, because the level training
* loads the mean of two searched codes and one fin moved the RLM by about 0.07.
.subckt pam4_sum mp mn lp ln outp outn t0 t1 t2 t3 t4 mode nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* loads
Rp vdd outp {165*rfac}
Rn vdd outn {165*rfac}

* MSB and LSB pairs
Nmp outn mp msbtail vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ lvt at 10 uA a fin in NRZ, so the main mux's 0.24 V at ss leaves the off side near off; slvt leaked a fifth of the tail
Nmn outp mn msbtail vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ matches Nmp
Nlp outn lp lsbtail vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ as the MSB pair, so both muxes see the same load and their data meet in step
Nln outp ln lsbtail vss nmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter} $ matches Nlp

* mode complement
Nmodep modeb mode vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size
Nmoden modeb mode vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static line, smallest size

* MSB sinks
Nmsb msbtail nbias vss vss nmos_lvt l=20n nfin=37 asej={37*fin_area} adej={37*fin_area} psej={37*fin_perimeter} pdej={37*fin_perimeter} $ two units of 18.6 fins, 0.21 mA, for an outer level of 35 mV a unit at the loads
Nnrz nrz nbias vss vss nmos_lvt l=20n nfin=106 asej={106*fin_area} adej={106*fin_area} psej={106*fin_perimeter} pdej={106*fin_perimeter} $ with the LSB sinks at mid code it makes the 1.6 mA of NRZ
Nnrzsw msbtail modeb nrz vss nmos_lvt l=20n nfin=212 asej={212*fin_area} adej={212*fin_area} psej={212*fin_perimeter} pdej={212*fin_perimeter} $ twice the sink, so its drop stays near 20 mV

* LSB sinks, base and trim
Nbase lsbsum nbias vss vss nmos_lvt l=20n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter} $ 0.75 unit at code 0, so ff trains near code 8 and every corner keeps four codes spare at each end
Ntrim0 trim0 nbias stack0 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ two fins in series give about half a fin, one step
Nstack0 stack0 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ lower half of the stacked step, same gate so it tracks the sinks
Ntrim1 trim1 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ two steps, 0.054 unit
Ntrim2 trim2 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ four steps
Ntrim3 trim3 nbias vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ eight steps
Ntrim4 trim4 nbias vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sixteen steps, so code 31 gives about 1.58 units
Nsw0 lsbsum t0 trim0 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as the one-fin step's switch
Nsw1 lsbsum t1 trim1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ twice its sink, as every trim switch
Nsw2 lsbsum t2 trim2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ twice its sink
Nsw3 lsbsum t3 trim3 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ twice its sink
Nsw4 lsbsum t4 trim4 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ twice its sink

* LSB steering, to the LSB pair in PAM4 and to the MSB pair in NRZ
Nlsbsw lsbtail mode lsbsum vss nmos_lvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perimeter} pdej={62*fin_perimeter} $ twice the largest LSB sink
Nlsbnrz msbtail modeb lsbsum vss nmos_lvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perimeter} pdej={62*fin_perimeter} $ matches Nlsbsw

* wire loads
Cwop outp vss {1f*cfac*wireload}
Cwon outn vss {1f*cfac*wireload}
Cwm msbtail vss {0.15f*cfac*wireload}
Cwl lsbtail vss {0.15f*cfac*wireload}
Cws lsbsum vss {0.15f*cfac*wireload}
Cwstack stack0 vss {0.15f*cfac*wireload}
Cwtrim0 trim0 vss {0.15f*cfac*wireload}
Cwtrim1 trim1 vss {0.15f*cfac*wireload}
Cwtrim2 trim2 vss {0.15f*cfac*wireload}
Cwtrim3 trim3 vss {0.15f*cfac*wireload}
Cwtrim4 trim4 vss {0.15f*cfac*wireload}
Cwnrz nrz vss {0.15f*cfac*wireload}
Cwmodeb modeb vss {0.15f*cfac*wireload}
.ends
