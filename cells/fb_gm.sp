* RC-degenerated feedback transconductor with a 3-bit tail
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* Each segment of the driver takes a half-size copy (pair=40, units of 3, 5 and 10 fins and
* dummy units of 5, 9 and 18). Its bit 0 is then 20 % over half, and bits 1 and 2 are exact,
* so the register's codes 4 and 6 give half the full cell's current. fb1 takes units of 1, 2
* and 4 fins (dummies of 2, 4 and 7), because at the larger current gm3 did not steer its whole
* tail at ss_low_r.

* The drain of the inp device is outp, so the cell inverts port to port. A code bit switches
* the gates of its tail units between nbias and vss, and its complement does the same for
* the matching dummy units, so no switch sits in the current path and the current into the
* loads does not move with the code. The dummy quad carries no differential signal.
.subckt fb_gm inp inn outp outn b0 b1 b2 nbias vdd vss params: rdege=400 cdege=14f dummy=16 wiring=1
+ pair=80 unit0=5 unit1=10 unit2=20 dummy0=9 dummy1=18 dummy2=36

* input pair
Npp outp inp sp vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ 3.8 uA a fin at code 7, so the tail under the low input keeps 0.1 V
Npn outn inn sn vss nmos_lvt l=20n nfin={pair} asej={pair*fin_area} adej={pair*fin_area} psej={pair*fin_perimeter} pdej={pair*fin_perimeter} $ 3.8 uA a fin at code 7, so the tail under the low input keeps 0.1 V

* degeneration, zero between the second and third poles of the loop (fb1 29 GHz, fb2 39 GHz)
Rdege sp sn {rdege*rfac}
Cdege sp sn {cdege*cfac}

* dummy quad
Ndpp outp inp sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels
Ndpn outn inp sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels
Ndnp outp inn sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels
Ndnn outn inn sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels

* signal tail units, 43 uA a side for the LSB
Nt0p sp g0 vss vss nmos_lvt l=20n nfin={unit0} asej={unit0*fin_area} adej={unit0*fin_area} psej={unit0*fin_perimeter} pdej={unit0*fin_perimeter} $ 8.6 uA a fin at 0.16 V
Nt0n sn g0 vss vss nmos_lvt l=20n nfin={unit0} asej={unit0*fin_area} adej={unit0*fin_area} psej={unit0*fin_perimeter} pdej={unit0*fin_perimeter} $ 8.6 uA a fin at 0.16 V
Nt1p sp g1 vss vss nmos_lvt l=20n nfin={unit1} asej={unit1*fin_area} adej={unit1*fin_area} psej={unit1*fin_perimeter} pdej={unit1*fin_perimeter} $ two units
Nt1n sn g1 vss vss nmos_lvt l=20n nfin={unit1} asej={unit1*fin_area} adej={unit1*fin_area} psej={unit1*fin_perimeter} pdej={unit1*fin_perimeter} $ two units
Nt2p sp g2 vss vss nmos_lvt l=20n nfin={unit2} asej={unit2*fin_area} adej={unit2*fin_area} psej={unit2*fin_perimeter} pdej={unit2*fin_perimeter} $ four units
Nt2n sn g2 vss vss nmos_lvt l=20n nfin={unit2} asej={unit2*fin_area} adej={unit2*fin_area} psej={unit2*fin_perimeter} pdej={unit2*fin_perimeter} $ four units

* dummy tail units
* The dummy tails sit about 0.13 V higher than the signal tails, and the short-channel
* output conductance makes that worth 10 % of current, so each is 10 % smaller.
Nd0 sd h0 vss vss nmos_lvt l=20n nfin={dummy0} asej={dummy0*fin_area} adej={dummy0*fin_area} psej={dummy0*fin_perimeter} pdej={dummy0*fin_perimeter} $ both sides of the LSB, 10 % less for its higher drain voltage
Nd1 sd h1 vss vss nmos_lvt l=20n nfin={dummy1} asej={dummy1*fin_area} adej={dummy1*fin_area} psej={dummy1*fin_perimeter} pdej={dummy1*fin_perimeter} $ both sides of bit 1, 10 % less
Nd2 sd h2 vss vss nmos_lvt l=20n nfin={dummy2} asej={dummy2*fin_area} adej={dummy2*fin_area} psej={dummy2*fin_perimeter} pdej={dummy2*fin_perimeter} $ both sides of bit 2, 10 % less

* code inverters
Ni0p b0n b0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, minimum
Ni0n b0n b0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, minimum
Ni1p b1n b1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, minimum
Ni1n b1n b1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, minimum
Ni2p b2n b2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, minimum
Ni2n b2n b2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static, minimum

* gate steering: transmission gate from nbias, pull-down when off
Ns0n g0 b0 nbias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns0p g0 b0n nbias vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns0d g0 b0n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh0n h0 b0n nbias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh0p h0 b0 nbias vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh0d h0 b0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns1n g1 b1 nbias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns1p g1 b1n nbias vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns1d g1 b1n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh1n h1 b1n nbias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh1p h1 b1 nbias vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh1d h1 b1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns2n g2 b2 nbias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns2p g2 b2n nbias vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Ns2d g2 b2n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh2n h2 b2n nbias vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh2p h2 b2 nbias vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum
Nh2d h2 b2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ static gate net, minimum

* wire
Cwp outp vss {3f*cfac*wireload*wiring}
Cwn outn vss {3f*cfac*wireload*wiring}
Cwsp sp vss {0.15f*cfac*wireload*wiring}
Cwsn sn vss {0.15f*cfac*wireload*wiring}
Cwsd sd vss {0.15f*cfac*wireload*wiring}
.ends fb_gm
