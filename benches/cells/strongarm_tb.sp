* StrongARM offset and the share of each latch device
.param wireload=1

* The comparator alone stopped on "timestep too small" in about one run of four with the
* default reltol, so this deck runs tighter.
.options method=gear reltol=1e-4

* The first iterations of the operating point met a zero pivot in a load inverter.
.options rshunt=1e9
.nodeset v(vdd)={vdd}

* supplies
Vdd vdd 0 {vdd}

* Both inputs sit at the trip point's common mode behind 200 ohm and a 200 fF pad, as the
* replica and the reference resistor do. inp ramps 16 mV over 64 clocks, 0.25 mV a decision.
Vcm cmsrc 0 {vdd-0.2}
Rinn cmsrc inn 200
Cpadn inn 0 {200f*cfac}
Vramp rampsrc 0 pwl(0 {vdd-0.208} 256n {vdd-0.192})
Rinp rampsrc inp 200
Cpadp inp 0 {200f*cfac}

* 250 MHz clock, rising at 2 ns
Vclk clksrc 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Rclk clksrc clk 100
Cwclk clk 0 {1f*cfac*wireload}

Xcmp inp inn clk outp outn vdd 0 strongarm

* synchroniser flop inputs
Nloadpp loadp outp vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nloadpn loadp outp 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nloadnp loadn outn vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nloadnn loadn outn 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7

.control
* The decision that first sets outp came at the clock edge before it, and the flip lies half
* a ramp step earlier than that edge. Each run moves one device by 3 sigma (30 mV over the
* root of its fins); a positive delvtrand lowers its threshold.
let slope = 16m/256n
let period = 4n

tran 2p 256n 0 50p
meas tran flip when v(outp)=0.3 rise=1
let edge = period/2 + period*floor((flip - period/2)/period)
let offset = 1000*(slope*(edge - period/2) - 8m)
echo "offset_mv = $&offset"

alter @n.xcmp.ninp[delvtrand]=4.5m
tran 2p 256n 0 50p
meas tran flip when v(outp)=0.3 rise=1
let edge = period/2 + period*floor((flip - period/2)/period)
let offset = 1000*(slope*(edge - period/2) - 8m)
echo "offset_inp_mv = $&offset"
alter @n.xcmp.ninp[delvtrand]=0

alter @n.xcmp.nlatchnx[delvtrand]=5.62m
tran 2p 256n 0 50p
meas tran flip when v(outp)=0.3 rise=1
let edge = period/2 + period*floor((flip - period/2)/period)
let offset = 1000*(slope*(edge - period/2) - 8m)
echo "offset_latchn_mv = $&offset"
alter @n.xcmp.nlatchnx[delvtrand]=0

alter @n.xcmp.nlatchpx[delvtrand]=15.9m
tran 2p 256n 0 50p
meas tran flip when v(outp)=0.3 rise=1
let edge = period/2 + period*floor((flip - period/2)/period)
let offset = 1000*(slope*(edge - period/2) - 8m)
echo "offset_latchp_mv = $&offset"
alter @n.xcmp.nlatchpx[delvtrand]=0

alter @n.xcmp.nchargex[delvtrand]=22.5m
tran 2p 256n 0 50p
meas tran flip when v(outp)=0.3 rise=1
let edge = period/2 + period*floor((flip - period/2)/period)
let offset = 1000*(slope*(edge - period/2) - 8m)
echo "offset_chargex_mv = $&offset"
alter @n.xcmp.nchargex[delvtrand]=0

alter @n.xcmp.nchargep[delvtrand]=15.9m
tran 2p 256n 0 50p
meas tran flip when v(outp)=0.3 rise=1
let edge = period/2 + period*floor((flip - period/2)/period)
let offset = 1000*(slope*(edge - period/2) - 8m)
echo "offset_chargep_mv = $&offset"
alter @n.xcmp.nchargep[delvtrand]=0
echo "larix run complete"
.endc
.end
