* RC-degenerated feedback transconductor with a 3-bit tail
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The drain of the inp device is outp, so the cell inverts port to port. A code bit switches
* the gates of its tail units between nbias and vss, and its complement does the same for
* the matching dummy units, so no switch sits in the current path and the current into the
* loads does not move with the code. The dummy quad carries no differential signal.
.subckt fb_gm inp inn outp outn b0 b1 b2 nbias vdd vss params: rdege=400 cdege=14f dummy=16 wiring=1

* input pair
Npp outp inp sp vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ 3.8 uA a fin at code 7, so the tail under the low input keeps 0.1 V
Npn outn inn sn vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter} $ 3.8 uA a fin at code 7, so the tail under the low input keeps 0.1 V

* degeneration, zero between the second and third poles of the loop (fb1 29 GHz, fb2 39 GHz)
Rdege sp sn {rdege*rfac}
Cdege sp sn {cdege*cfac}

* dummy quad
Ndpp outp inp sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels
Ndpn outn inp sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels
Ndnp outp inn sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels
Ndnn outn inn sd vss nmos_lvt l=20n nfin={dummy} asej={dummy*fin_area} adej={dummy*fin_area} psej={dummy*fin_perimeter} pdej={dummy*fin_perimeter} $ sized per instance, so the quad keeps 0.1 V at code 0 under its own input levels

* signal tail units, 43 uA a side for the LSB
Nt0p sp g0 vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ 8.6 uA a fin at 0.16 V
Nt0n sn g0 vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ 8.6 uA a fin at 0.16 V
Nt1p sp g1 vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ two units
Nt1n sn g1 vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ two units
Nt2p sp g2 vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ four units
Nt2n sn g2 vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ four units

* dummy tail units
* The dummy tails sit about 0.13 V higher than the signal tails, and the short-channel
* output conductance makes that worth 10 % of current, so each is 10 % smaller.
Nd0 sd h0 vss vss nmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter} $ both sides of the LSB, 10 % less for its higher drain voltage
Nd1 sd h1 vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ both sides of bit 1, 10 % less
Nd2 sd h2 vss vss nmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ both sides of bit 2, 10 % less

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
