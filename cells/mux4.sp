* Quarter-rate 4:1 latch mux with complementary CMOS outputs
.subckt mux4 d0 d1 d2 d3 c0 c90 c180 c270 q qb vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Every lane is captured by a master-slave pair on the rise of c270, 125 ps before the rise
* of c0, so the lanes need to be stable only around that one edge. Lanes 2 and 3 are then
* moved on by one and two more latches, so that each lane changes well away from its own
* output window. Every latch is a clocked inverter, so the polarity flips at each one.

* lane 0 capture
Nm0pd m0p d0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 250 ps to settle
Nm0pc m0 c270 m0p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 250 ps to settle
Nm0nc m0 c90 m0n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 250 ps to settle
Nm0nd m0n d0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 250 ps to settle
Ns0pd s0p m0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Ns0pc s0 c90 s0p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Ns0nc s0 c270 s0n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Ns0nd s0n m0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle

* lane 1 capture
Nm1pd m1p d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1pc m1 c270 m1p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1nc m1 c90 m1n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1nd m1n d1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1pd s1p m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1pc s1 c90 s1p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1nc s1 c270 s1n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1nd s1n m1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* lane 2 capture
Nm2pd m2p d2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2pc m2 c270 m2p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2nc m2 c90 m2n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2nd m2n d2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2pd s2p m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2pc s2 c90 s2p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2nc s2 c270 s2n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2nd s2n m2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* lane 3 capture
Nm3pd m3p d3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3pc m3 c270 m3p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3nc m3 c90 m3n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3nd m3n d3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3pd s3p m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3pc s3 c90 s3p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3nc s3 c270 s3n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3nd s3n m3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* lane 2 on to c0
Nr2pd r2p s2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nr2pc r2 c180 r2p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nr2nc r2 c0 r2n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nr2nd r2n s2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle

* lane 3 on to c0 and c90
Nr3pd r3p s3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nr3pc r3 c180 r3p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nr3nc r3 c0 r3n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nr3nd r3n s3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nt3pd t3p r3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nt3pc t3 c270 t3p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nt3nc t3 c90 t3n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle
Nt3nd t3n r3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, it has 125 ps to settle

* Each lane in both polarities. The selector for q takes the inverted lane and the one for
* qb the true lane, because two inverters follow each selector.
Nia0n a0 s0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static copy of the latch node, drives one selector
Nia0p a0 s0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static copy of the latch node, drives one selector
Nib0n b0 a0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static copy of the latch node, drives one selector
Nib0p b0 a0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static copy of the latch node, drives one selector
Nia1n a1 s1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nia1p a1 s1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Nib1n b1 a1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nib1p b1 a1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Nia2n a2 r2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nia2p a2 r2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Nib2n b2 a2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nib2p b2 a2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Nia3n a3 t3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nia3p a3 t3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Nib3n b3 a3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nib3p b3 a3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0

* Selectors. Branch k conducts while the phase k*90 and the one before it are both high, and
* its clock devices sit next to the output node so the window edges come from the clocks alone.
* xq branch 0
Nsq0no xq c0 sq0n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ three in series switch the node in about 20 ps
Nsq0nf sq0n1 c270 sq0n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ three in series switch the node in about 20 ps
Nsq0nd sq0n2 a0 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ three in series switch the node in about 20 ps
Nsq0po xq c180 sq0p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 3:2 against the nmos stack
Nsq0pf sq0p1 c90 sq0p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 3:2 against the nmos stack
Nsq0pd sq0p2 a0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 3:2 against the nmos stack
* xq branch 1
Nsq1no xq c90 sq1n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq1nf sq1n1 c0 sq1n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq1nd sq1n2 a1 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq1po xq c270 sq1p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsq1pf sq1p1 c180 sq1p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsq1pd sq1p2 a1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
* xq branch 2
Nsq2no xq c180 sq2n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq2nf sq2n1 c90 sq2n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq2nd sq2n2 b2 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq2po xq c0 sq2p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsq2pf sq2p1 c270 sq2p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsq2pd sq2p2 b2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
* xq branch 3
Nsq3no xq c270 sq3n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq3nf sq3n1 c180 sq3n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq3nd sq3n2 a3 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq3po xq c90 sq3p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsq3pf sq3p1 c0 sq3p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsq3pd sq3p2 a3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0

* xn branch 0
Nsn0no xn c0 sn0n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn0nf sn0n1 c270 sn0n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn0nd sn0n2 b0 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn0po xn c180 sn0p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn0pf sn0p1 c90 sn0p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn0pd sn0p2 b0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
* xn branch 1
Nsn1no xn c90 sn1n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn1nf sn1n1 c0 sn1n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn1nd sn1n2 b1 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn1po xn c270 sn1p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn1pf sn1p1 c180 sn1p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn1pd sn1p2 b1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
* xn branch 2
Nsn2no xn c180 sn2n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn2nf sn2n1 c90 sn2n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn2nd sn2n2 a2 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn2po xn c0 sn2p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn2pf sn2p1 c270 sn2p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn2pd sn2p2 a2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
* xn branch 3
Nsn3no xn c270 sn3n1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn3nf sn3n1 c180 sn3n2 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn3nd sn3n2 b3 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn3po xn c90 sn3p1 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn3pf sn3p1 c0 sn3p2 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0
Nsn3pd sn3p2 b3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ as branch 0

* output buffers
Nbq1n wq xq vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fanout 3 into the output stage
Nbq1p wq xq vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 balances rise and fall
Nbq2n q wq vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ sharp edges into the cmos2cml input pair
Nbq2p q wq vdd vdd pmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ 3:2 balances rise and fall
Nbn1n wn xn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as q
Nbn1p wn xn vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as q
Nbn2n qb wn vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ same as q
Nbn2p qb wn vdd vdd pmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ same as q

* Clock load trim. The capture pairs load c90 and c270 more than c0 and c180, and a heavier
* phase would come out of qbuf later and skew the windows, so these gates even out the fins.
Ndum90p vdd c90 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ makes c90 5N 5P
Ndum270n vss c270 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ makes c270 5N 5P
Ndum0n vss c0 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ makes c0 5N 5P
Ndum0p vdd c0 vdd vdd pmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ makes c0 5N 5P
Ndum180n vss c180 vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ makes c180 5N 5P
Ndum180p vdd c180 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ makes c180 5N 5P

* wire loads
Cwm0p m0p vss {0.15f*cfac*wireload}
Cwm0n m0n vss {0.15f*cfac*wireload}
Cwm0 m0 vss {0.15f*cfac*wireload}
Cws0p s0p vss {0.15f*cfac*wireload}
Cws0n s0n vss {0.15f*cfac*wireload}
Cws0 s0 vss {0.15f*cfac*wireload}
Cwm1p m1p vss {0.15f*cfac*wireload}
Cwm1n m1n vss {0.15f*cfac*wireload}
Cwm1 m1 vss {0.15f*cfac*wireload}
Cws1p s1p vss {0.15f*cfac*wireload}
Cws1n s1n vss {0.15f*cfac*wireload}
Cws1 s1 vss {0.15f*cfac*wireload}
Cwm2p m2p vss {0.15f*cfac*wireload}
Cwm2n m2n vss {0.15f*cfac*wireload}
Cwm2 m2 vss {0.15f*cfac*wireload}
Cws2p s2p vss {0.15f*cfac*wireload}
Cws2n s2n vss {0.15f*cfac*wireload}
Cws2 s2 vss {0.15f*cfac*wireload}
Cwm3p m3p vss {0.15f*cfac*wireload}
Cwm3n m3n vss {0.15f*cfac*wireload}
Cwm3 m3 vss {0.15f*cfac*wireload}
Cws3p s3p vss {0.15f*cfac*wireload}
Cws3n s3n vss {0.15f*cfac*wireload}
Cws3 s3 vss {0.15f*cfac*wireload}
Cwr2p r2p vss {0.15f*cfac*wireload}
Cwr2n r2n vss {0.15f*cfac*wireload}
Cwr2 r2 vss {0.15f*cfac*wireload}
Cwr3p r3p vss {0.15f*cfac*wireload}
Cwr3n r3n vss {0.15f*cfac*wireload}
Cwr3 r3 vss {0.15f*cfac*wireload}
Cwt3p t3p vss {0.15f*cfac*wireload}
Cwt3n t3n vss {0.15f*cfac*wireload}
Cwt3 t3 vss {0.15f*cfac*wireload}
Cwa0 a0 vss {0.15f*cfac*wireload}
Cwa1 a1 vss {0.15f*cfac*wireload}
Cwa2 a2 vss {0.15f*cfac*wireload}
Cwa3 a3 vss {0.15f*cfac*wireload}
Cwb0 b0 vss {0.15f*cfac*wireload}
Cwb1 b1 vss {0.15f*cfac*wireload}
Cwb2 b2 vss {0.15f*cfac*wireload}
Cwb3 b3 vss {0.15f*cfac*wireload}
Cwsq0n1 sq0n1 vss {0.15f*cfac*wireload}
Cwsq0n2 sq0n2 vss {0.15f*cfac*wireload}
Cwsq0p1 sq0p1 vss {0.15f*cfac*wireload}
Cwsq0p2 sq0p2 vss {0.15f*cfac*wireload}
Cwsq1n1 sq1n1 vss {0.15f*cfac*wireload}
Cwsq1n2 sq1n2 vss {0.15f*cfac*wireload}
Cwsq1p1 sq1p1 vss {0.15f*cfac*wireload}
Cwsq1p2 sq1p2 vss {0.15f*cfac*wireload}
Cwsq2n1 sq2n1 vss {0.15f*cfac*wireload}
Cwsq2n2 sq2n2 vss {0.15f*cfac*wireload}
Cwsq2p1 sq2p1 vss {0.15f*cfac*wireload}
Cwsq2p2 sq2p2 vss {0.15f*cfac*wireload}
Cwsq3n1 sq3n1 vss {0.15f*cfac*wireload}
Cwsq3n2 sq3n2 vss {0.15f*cfac*wireload}
Cwsq3p1 sq3p1 vss {0.15f*cfac*wireload}
Cwsq3p2 sq3p2 vss {0.15f*cfac*wireload}
Cwsn0n1 sn0n1 vss {0.15f*cfac*wireload}
Cwsn0n2 sn0n2 vss {0.15f*cfac*wireload}
Cwsn0p1 sn0p1 vss {0.15f*cfac*wireload}
Cwsn0p2 sn0p2 vss {0.15f*cfac*wireload}
Cwsn1n1 sn1n1 vss {0.15f*cfac*wireload}
Cwsn1n2 sn1n2 vss {0.15f*cfac*wireload}
Cwsn1p1 sn1p1 vss {0.15f*cfac*wireload}
Cwsn1p2 sn1p2 vss {0.15f*cfac*wireload}
Cwsn2n1 sn2n1 vss {0.15f*cfac*wireload}
Cwsn2n2 sn2n2 vss {0.15f*cfac*wireload}
Cwsn2p1 sn2p1 vss {0.15f*cfac*wireload}
Cwsn2p2 sn2p2 vss {0.15f*cfac*wireload}
Cwsn3n1 sn3n1 vss {0.15f*cfac*wireload}
Cwsn3n2 sn3n2 vss {0.15f*cfac*wireload}
Cwsn3p1 sn3p1 vss {0.15f*cfac*wireload}
Cwsn3p2 sn3p2 vss {0.15f*cfac*wireload}
Cwxq xq vss {0.15f*cfac*wireload}
Cwxn xn vss {0.15f*cfac*wireload}
Cwwq wq vss {0.15f*cfac*wireload}
Cwwn wn vss {0.15f*cfac*wireload}
Cwq q vss {0.15f*cfac*wireload}
Cwqb qb vss {0.15f*cfac*wireload}
.ends
