* Quarter-rate 4:1 latch mux with complementary CMOS outputs
.subckt mux4 d0 d1 d2 d3 c0 c90 c180 c270 q qb vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Every lane is captured by a master-slave pair on the rise of c270, 125 ps before the rise
* of c0, so the lanes need to be stable only around that one edge. Lanes 2 and 3 then pass
* one and two more latches, so that each lane changes at least 100 ps away from its own
* output window. The latches are static because dynamic storage nodes left the operating
* point without a solution. Each one is a clocked inverter, an output inverter and a
* clocked feedback inverter, so it does not invert, and y is its inverted storage node.

* lane 0 capture
Nm0fpd m0fp d0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0fpc m0y c270 m0fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0fnc m0y c90 m0fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0fnd m0fn d0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0on m0 m0y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0op m0 m0y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0kpd m0kp m0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0kpc m0y c90 m0kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0knc m0y c270 m0kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Nm0knd m0kn m0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0fpd s0fp m0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0fpc s0y c90 s0fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0fnc s0y c270 s0fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0fnd s0fn m0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0on s0 s0y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0op s0 s0y vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives a selector, 3:2 against the nmos
Ns0kpd s0kp s0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0kpc s0y c270 s0kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0knc s0y c90 s0kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle
Ns0knd s0kn s0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, every latch has at least 125 ps to settle

* lane 1 capture
Nm1fpd m1fp d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1fpc m1y c270 m1fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1fnc m1y c90 m1fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1fnd m1fn d1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1on m1 m1y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1op m1 m1y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1kpd m1kp m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1kpc m1y c90 m1kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1knc m1y c270 m1kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm1knd m1kn m1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1fpd s1fp m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1fpc s1y c90 s1fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1fnc s1y c270 s1fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1fnd s1fn m1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1on s1 s1y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1op s1 s1y vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives a selector, 3:2 against the nmos
Ns1kpd s1kp s1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1kpc s1y c270 s1kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1knc s1y c90 s1kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns1knd s1kn s1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* lane 2 capture
Nm2fpd m2fp d2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2fpc m2y c270 m2fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2fnc m2y c90 m2fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2fnd m2fn d2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2on m2 m2y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2op m2 m2y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2kpd m2kp m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2kpc m2y c90 m2kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2knc m2y c270 m2kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm2knd m2kn m2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2fpd s2fp m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2fpc s2y c90 s2fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2fnc s2y c270 s2fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2fnd s2fn m2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2on s2 s2y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2op s2 s2y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2kpd s2kp s2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2kpc s2y c270 s2kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2knc s2y c90 s2kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns2knd s2kn s2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* lane 3 capture
Nm3fpd m3fp d3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3fpc m3y c270 m3fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3fnc m3y c90 m3fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3fnd m3fn d3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3on m3 m3y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3op m3 m3y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3kpd m3kp m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3kpc m3y c90 m3kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3knc m3y c270 m3kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nm3knd m3kn m3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3fpd s3fp m3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3fpc s3y c90 s3fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3fnc s3y c270 s3fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3fnd s3fn m3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3on s3 s3y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3op s3 s3y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3kpd s3kp s3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3kpc s3y c270 s3kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3knc s3y c90 s3kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Ns3knd s3kn s3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* lane 2 on to c0
Nr2fpd r2fp s2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2fpc r2y c180 r2fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2fnc r2y c0 r2fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2fnd r2fn s2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2on r2 r2y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2op r2 r2y vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives a selector, 3:2 against the nmos
Nr2kpd r2kp r2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2kpc r2y c0 r2kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2knc r2y c180 r2kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr2knd r2kn r2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* lane 3 on to c0 and c90
Nr3fpd r3fp s3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3fpc r3y c180 r3fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3fnc r3y c0 r3fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3fnd r3fn s3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3on r3 r3y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3op r3 r3y vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3kpd r3kp r3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3kpc r3y c0 r3kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3knc r3y c180 r3kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nr3knd r3kn r3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3fpd t3fp r3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3fpc t3y c270 t3fp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3fnc t3y c90 t3fn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3fnd t3fn r3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3on t3 t3y vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3op t3 t3y vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives a selector, 3:2 against the nmos
Nt3kpd t3kp t3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3kpc t3y c90 t3kp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3knc t3y c270 t3kn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0
Nt3knd t3kn t3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as lane 0

* Lane drivers. dq follows the lane and dn is its complement. Each selector gets its own
* inverter on every lane, so both selectors are driven alike.
Ndq0n dq0 s0y vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives one pass-gate pair
Ndq0p dq0 s0y vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 balances rise and fall
Ndn0n dn0 s0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives one pass-gate pair
Ndn0p dn0 s0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 balances rise and fall
Ndq1n dq1 s1y vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Ndq1p dq1 s1y vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as lane 0
Ndn1n dn1 s1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Ndn1p dn1 s1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as lane 0
Ndq2n dq2 r2y vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Ndq2p dq2 r2y vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as lane 0
Ndn2n dn2 r2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Ndn2p dn2 r2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as lane 0
Ndq3n dq3 t3y vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Ndq3p dq3 t3y vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as lane 0
Ndn3n dn3 t3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as lane 0
Ndn3p dn3 t3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as lane 0

* Selectors. Branch k is two pass gates in series. The outer one opens with the phase before
* k and the inner one with phase k, so the branch conducts while both are high. The node
* between them is driven by the lane for 125 ps before the window, so no branch shares
* stale charge with the output node. Tri-state branches with stacked devices did, and
* moved the crossing by up to 11 ps with the lane history.
* xq branch 0
Nsq0an sq0m c270 dq0 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ two pass gates in series move the node 15 ps after the clock
Nsq0ap sq0m c90 dq0 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 against the nmos
Nsq0bn xq c0 sq0m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ two pass gates in series move the node 15 ps after the clock
Nsq0bp xq c180 sq0m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 against the nmos
* xq branch 1
Nsq1an sq1m c0 dq1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsq1ap sq1m c180 dq1 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq1bn xq c90 sq1m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsq1bp xq c270 sq1m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
* xq branch 2
Nsq2an sq2m c90 dq2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsq2ap sq2m c270 dq2 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq2bn xq c180 sq2m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsq2bp xq c0 sq2m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
* xq branch 3
Nsq3an sq3m c180 dq3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsq3ap sq3m c0 dq3 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsq3bn xq c270 sq3m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsq3bp xq c90 sq3m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0

* xn branch 0
Nsn0an sn0m c270 dn0 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn0ap sn0m c90 dn0 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn0bn xn c0 sn0m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn0bp xn c180 sn0m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
* xn branch 1
Nsn1an sn1m c0 dn1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn1ap sn1m c180 dn1 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn1bn xn c90 sn1m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn1bp xn c270 sn1m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
* xn branch 2
Nsn2an sn2m c90 dn2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn2ap sn2m c270 dn2 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn2bn xn c180 sn2m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn2bp xn c0 sn2m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
* xn branch 3
Nsn3an sn3m c180 dn3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn3ap sn3m c0 dn3 vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0
Nsn3bn xn c270 sn3m vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ as branch 0
Nsn3bp xn c90 sn3m vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ as branch 0

* output buffers
Nbq1n wq xq vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ fanout 3 into the output stage
Nbq1p wq xq vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ 3:2 balances rise and fall
Nbq2n q wq vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ sharp edges into the cmos2cml input pair
Nbq2p q wq vdd vdd pmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ 3:2 balances rise and fall
Nbn1n wn xn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ same as q
Nbn1p wn xn vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ same as q
Nbn2n qb wn vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ same as q
Nbn2p qb wn vdd vdd pmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ same as q

* Clock load trim. The capture pairs put 9N 9P fins of latch clock on c90 and c270 and the
* later latches only 2N 2P on c0 and c180. A lighter phase would leave qbuf earlier and
* skew the windows, so an idle inverter on each of c0 and c180 makes up the difference.
* Its output swings against its gate, so 4N 4P fins are enough, set on the mux4 testbench.
Ntrim0n trim0 c0 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c0 and c90 window edges
Ntrim0p trim0 c0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c0 and c90 window edges
Ntrim180n trim180 c180 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c180 and c270 window edges
Ntrim180p trim180 c180 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ evens the c180 and c270 window edges

* wire loads
Cwm0fp m0fp vss {0.15f*cfac*wireload}
Cwm0fn m0fn vss {0.15f*cfac*wireload}
Cwm0y m0y vss {0.15f*cfac*wireload}
Cwm0 m0 vss {0.15f*cfac*wireload}
Cwm0kp m0kp vss {0.15f*cfac*wireload}
Cwm0kn m0kn vss {0.15f*cfac*wireload}
Cwm1fp m1fp vss {0.15f*cfac*wireload}
Cwm1fn m1fn vss {0.15f*cfac*wireload}
Cwm1y m1y vss {0.15f*cfac*wireload}
Cwm1 m1 vss {0.15f*cfac*wireload}
Cwm1kp m1kp vss {0.15f*cfac*wireload}
Cwm1kn m1kn vss {0.15f*cfac*wireload}
Cwm2fp m2fp vss {0.15f*cfac*wireload}
Cwm2fn m2fn vss {0.15f*cfac*wireload}
Cwm2y m2y vss {0.15f*cfac*wireload}
Cwm2 m2 vss {0.15f*cfac*wireload}
Cwm2kp m2kp vss {0.15f*cfac*wireload}
Cwm2kn m2kn vss {0.15f*cfac*wireload}
Cwm3fp m3fp vss {0.15f*cfac*wireload}
Cwm3fn m3fn vss {0.15f*cfac*wireload}
Cwm3y m3y vss {0.15f*cfac*wireload}
Cwm3 m3 vss {0.15f*cfac*wireload}
Cwm3kp m3kp vss {0.15f*cfac*wireload}
Cwm3kn m3kn vss {0.15f*cfac*wireload}
Cws0fp s0fp vss {0.15f*cfac*wireload}
Cws0fn s0fn vss {0.15f*cfac*wireload}
Cws0y s0y vss {0.15f*cfac*wireload}
Cws0 s0 vss {0.15f*cfac*wireload}
Cws0kp s0kp vss {0.15f*cfac*wireload}
Cws0kn s0kn vss {0.15f*cfac*wireload}
Cws1fp s1fp vss {0.15f*cfac*wireload}
Cws1fn s1fn vss {0.15f*cfac*wireload}
Cws1y s1y vss {0.15f*cfac*wireload}
Cws1 s1 vss {0.15f*cfac*wireload}
Cws1kp s1kp vss {0.15f*cfac*wireload}
Cws1kn s1kn vss {0.15f*cfac*wireload}
Cws2fp s2fp vss {0.15f*cfac*wireload}
Cws2fn s2fn vss {0.15f*cfac*wireload}
Cws2y s2y vss {0.15f*cfac*wireload}
Cws2 s2 vss {0.15f*cfac*wireload}
Cws2kp s2kp vss {0.15f*cfac*wireload}
Cws2kn s2kn vss {0.15f*cfac*wireload}
Cws3fp s3fp vss {0.15f*cfac*wireload}
Cws3fn s3fn vss {0.15f*cfac*wireload}
Cws3y s3y vss {0.15f*cfac*wireload}
Cws3 s3 vss {0.15f*cfac*wireload}
Cws3kp s3kp vss {0.15f*cfac*wireload}
Cws3kn s3kn vss {0.15f*cfac*wireload}
Cwr2fp r2fp vss {0.15f*cfac*wireload}
Cwr2fn r2fn vss {0.15f*cfac*wireload}
Cwr2y r2y vss {0.15f*cfac*wireload}
Cwr2 r2 vss {0.15f*cfac*wireload}
Cwr2kp r2kp vss {0.15f*cfac*wireload}
Cwr2kn r2kn vss {0.15f*cfac*wireload}
Cwr3fp r3fp vss {0.15f*cfac*wireload}
Cwr3fn r3fn vss {0.15f*cfac*wireload}
Cwr3y r3y vss {0.15f*cfac*wireload}
Cwr3 r3 vss {0.15f*cfac*wireload}
Cwr3kp r3kp vss {0.15f*cfac*wireload}
Cwr3kn r3kn vss {0.15f*cfac*wireload}
Cwt3fp t3fp vss {0.15f*cfac*wireload}
Cwt3fn t3fn vss {0.15f*cfac*wireload}
Cwt3y t3y vss {0.15f*cfac*wireload}
Cwt3 t3 vss {0.15f*cfac*wireload}
Cwt3kp t3kp vss {0.15f*cfac*wireload}
Cwt3kn t3kn vss {0.15f*cfac*wireload}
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
