* Quarter-rate 4:1 latch mux with complementary CMOS outputs
.subckt mux4 d0 d1 d2 d3 c0 c90 c180 c270 q qb vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Every lane is taken by a master-slave pair on the rise of c270, 125 ps ahead of the rise of
* c0, so the lanes need to be stable only around that one edge. Lane 2 then passes one more
* latch and lane 3 two more, which keeps every lane's change at least 100 ps away from its own
* output window. The last latch of each lane drives a selector, so its pull-up has 2 fins.

* lane 0
Xm0 d0 c90 c270 m0 m0b vdd vss cmos_latch
Xs0 m0 c270 c90 s0 s0b vdd vss cmos_latch drive=2

* lane 1
Xm1 d1 c90 c270 m1 m1b vdd vss cmos_latch
Xs1 m1 c270 c90 s1 s1b vdd vss cmos_latch drive=2

* lane 2, on to c0
Xm2 d2 c90 c270 m2 m2b vdd vss cmos_latch
Xs2 m2 c270 c90 s2 s2b vdd vss cmos_latch
Xr2 s2 c0 c180 r2 r2b vdd vss cmos_latch drive=2

* lane 3, on to c0 and c90
Xm3 d3 c90 c270 m3 m3b vdd vss cmos_latch
Xs3 m3 c270 c90 s3 s3b vdd vss cmos_latch
Xr3 s3 c0 c180 r3 r3b vdd vss cmos_latch
Xt3 r3 c90 c270 t3 t3b vdd vss cmos_latch drive=2

* lane drivers
* dq follows the lane and dn is its complement. Every lane has one inverter for each selector,
* so the two selectors are driven alike.
Ndq0n dq0 s0b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives one pass-gate pair
Ndq0p dq0 s0b vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 balances rise and fall
Ndn0n dn0 s0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as dq0
Ndn0p dn0 s0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as dq0
Ndq1n dq1 s1b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as lane 0
Ndq1p dq1 s1b vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as lane 0
Ndn1n dn1 s1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as lane 0
Ndn1p dn1 s1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as lane 0
Ndq2n dq2 r2b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as lane 0
Ndq2p dq2 r2b vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as lane 0
Ndn2n dn2 r2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as lane 0
Ndn2p dn2 r2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as lane 0
Ndq3n dq3 t3b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as lane 0
Ndq3p dq3 t3b vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as lane 0
Ndn3n dn3 t3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as lane 0
Ndn3p dn3 t3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as lane 0

* selectors
* Branch k is two pass gates in series. The outer one opens with the phase before k and the
* inner one with phase k, so the branch conducts while both are high. The lane drives the
* node between them for 125 ps before the window, so no branch shares stale charge with the
* output. Tri-state branches of stacked devices did, and moved the crossing by up to 11 ps
* with the lane history.

* xq, branch 0
Nsq0on sq0m c270 dq0 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ two pass gates in series move the node 15 ps after the clock
Nsq0op sq0m c90 dq0 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 against the nmos
Nsq0in xq c0 sq0m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as Nsq0on
Nsq0ip xq c180 sq0m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as Nsq0op

* xq, branch 1
Nsq1on sq1m c0 dq1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as branch 0
Nsq1op sq1m c180 dq1 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as branch 0
Nsq1in xq c90 sq1m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as branch 0
Nsq1ip xq c270 sq1m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as branch 0

* xq, branch 2
Nsq2on sq2m c90 dq2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as branch 0
Nsq2op sq2m c270 dq2 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as branch 0
Nsq2in xq c180 sq2m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as branch 0
Nsq2ip xq c0 sq2m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as branch 0

* xq, branch 3
Nsq3on sq3m c180 dq3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as branch 0
Nsq3op sq3m c0 dq3 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as branch 0
Nsq3in xq c270 sq3m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as branch 0
Nsq3ip xq c90 sq3m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as branch 0

* xn, branches as xq
Nsn0on sn0m c270 dn0 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn0op sn0m c90 dn0 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq
Nsn0in xn c0 sn0m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn0ip xn c180 sn0m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq
Nsn1on sn1m c0 dn1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn1op sn1m c180 dn1 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq
Nsn1in xn c90 sn1m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn1ip xn c270 sn1m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq
Nsn2on sn2m c90 dn2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn2op sn2m c270 dn2 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq
Nsn2in xn c180 sn2m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn2ip xn c0 sn2m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq
Nsn3on sn3m c180 dn3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn3op sn3m c0 dn3 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq
Nsn3in xn c270 sn3m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as xq
Nsn3ip xn c90 sn3m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as xq

* output buffers
Nbq1n wq xq vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fanout 3 into the output stage
Nbq1p wq xq vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 balances rise and fall
Nbq2n q wq vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ sharp edges into the cmos2cml input pair
Nbq2p q wq vdd vdd pmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ 3:2 balances rise and fall
Nbn1n wn xn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as q
Nbn1p wn xn vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as q
Nbn2n qb wn vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ same as q
Nbn2p qb wn vdd vdd pmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ same as q

* clock load trim
* The capture pairs put 9N 9P fins of latch clock on c90 and c270, and the later latches only
* 2N 2P on c0 and c180. A lighter phase would leave qbuf earlier and skew the windows, so an
* idle inverter on each of c0 and c180 makes up the difference. Its output swings against its
* gate, so 4N 4P fins are enough (set on the mux4 testbench).
Ntrim0n trim0 c0 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c0 and c90 window edges
Ntrim0p trim0 c0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c0 and c90 window edges
Ntrim180n trim180 c180 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c180 and c270 window edges
Ntrim180p trim180 c180 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c180 and c270 window edges

* wire loads, those inside the latches are in cmos_latch
Cwdq0 dq0 vss {0.15f*cfac*wireload}
Cwdq1 dq1 vss {0.15f*cfac*wireload}
Cwdq2 dq2 vss {0.15f*cfac*wireload}
Cwdq3 dq3 vss {0.15f*cfac*wireload}
Cwdn0 dn0 vss {0.15f*cfac*wireload}
Cwdn1 dn1 vss {0.15f*cfac*wireload}
Cwdn2 dn2 vss {0.15f*cfac*wireload}
Cwdn3 dn3 vss {0.15f*cfac*wireload}
Cwsq0m sq0m vss {0.15f*cfac*wireload}
Cwsq1m sq1m vss {0.15f*cfac*wireload}
Cwsq2m sq2m vss {0.15f*cfac*wireload}
Cwsq3m sq3m vss {0.15f*cfac*wireload}
Cwsn0m sn0m vss {0.15f*cfac*wireload}
Cwsn1m sn1m vss {0.15f*cfac*wireload}
Cwsn2m sn2m vss {0.15f*cfac*wireload}
Cwsn3m sn3m vss {0.15f*cfac*wireload}
Cwxq xq vss {0.15f*cfac*wireload}
Cwxn xn vss {0.15f*cfac*wireload}
Cwwq wq vss {0.15f*cfac*wireload}
Cwwn wn vss {0.15f*cfac*wireload}
Cwq q vss {0.15f*cfac*wireload}
Cwqb qb vss {0.15f*cfac*wireload}
Cwtrim0 trim0 vss {0.15f*cfac*wireload}
Cwtrim180 trim180 vss {0.15f*cfac*wireload}
.ends
