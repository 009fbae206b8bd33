* level_sense: low-pass, pad load, kickback, chopper injection and static current
.param wireload=1
.param cm={vdd-0.2}

* Trapezoidal integration rang on the latch nodes, as in the calibration decks. The first
* Newton pass of the operating point met a zero pivot in the SR latch, so it starts with gmin
* stepping.
.options method=gear reltol=1e-4 noopiter

* supplies
Vdd vdd 0 {vdd}

* The pads step by 4 mV at 10 ns and back at 500 ns. One decision at 300 ns, swap rises at
* 700 ns. The pads are held by sources because the filter's 40 kohm hides their impedance.
Vpadp padp 0 dc {cm} ac 1 pwl(0 {cm} 10n {cm} 10.02n {cm+0.002} 500n {cm+0.002} 500.02n {cm})
Vpadn padn 0 dc {cm} pwl(0 {cm} 10n {cm} 10.02n {cm-0.002} 500n {cm-0.002} 500.02n {cm})
Vclk clk 0 pwl(0 0 300n 0 300.02n {vdd} 302n {vdd} 302.02n 0)
Vswap swap 0 pwl(0 0 700n 0 700.02n {vdd})

Xlevel padp padn clk swap outp outn vdd 0 level_sense

* synchroniser flop inputs
Nloadpp loadp outp vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nloadpn loadp outp 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nloadnp loadn outn vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Nloadnn loadn outn 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7
Cwloadp loadp 0 {0.15f*cfac*wireload}
Cwloadn loadn 0 {0.15f*cfac*wireload}

* The SR latch holds either answer with clk low, so the operating point is given a low one.
.ic v(xlevel.xcomparator.set)=0 v(xlevel.xcomparator.reset)={vdd} v(outp)=0 v(outn)={vdd}

.control
* pad admittance and the filter, padp driven alone
ac dec 50 1meg 20g
let transfer = mag(v(xlevel.inp) - v(xlevel.inn))
let conductance = real(-i(vpadp))
let susceptance = imag(-i(vpadp))
meas ac corner when vdb(xlevel.inp)=-3.0103
meas ac g8 find conductance at=8g
meas ac b8 find susceptance at=8g
meas ac ripple find transfer at=4g
let corner_mhz = corner/1e6
let pad_conductance_us = 1e6*g8
let pad_conductance_pct = 100*g8/20m
let pad_capacitance_ff = 1e15*b8/(2*pi*8e9)
let ripple_ppm = 1e6*ripple
echo "corner_mhz = $&corner_mhz"
echo "pad_conductance_us = $&pad_conductance_us"
echo "pad_conductance_pct = $&pad_conductance_pct"
echo "pad_capacitance_ff = $&pad_capacitance_ff"
echo "ripple_4ghz_ppm = $&ripple_ppm"
destroy all

* The R and C of the filter are ideal, so at rfac 1.15 and cfac 1.10 its response is this one
* slowed by 1.265: 64 ns there reads at 50.6 ns here, 256 ns at 202.4 ns.
tran 1p 1000n 0 20p
let vd = v(xlevel.inp) - v(xlevel.inn)
let vcm = (v(xlevel.inp) + v(xlevel.inn))/2
meas tran supply find i(vdd) at=9n
meas tran leak find i(vpadp) at=9n
meas tran at64 find vd at=74n
meas tran at51 find vd at=60.6n
meas tran at202 find vd at=212.4n
meas tran settled find vd at=299.9n
let settle_64ns_pct = 100*(1 - at64/settled)
let settle_worst_64ns_pct = 100*(1 - at51/settled)
let settle_worst_256ns_ppm = 1e6*(1 - at202/settled)
let supply_clk_low_na = -1e9*supply
let pad_leakage_pa = 1e12*leak
echo "settle_64ns_pct = $&settle_64ns_pct"
echo "settle_worst_64ns_pct = $&settle_worst_64ns_pct"
echo "settle_worst_256ns_ppm = $&settle_worst_256ns_ppm"
echo "supply_clk_low_na = $&supply_clk_low_na"
echo "pad_leakage_pa = $&pad_leakage_pa"

* kickback of the decision at 300 ns
meas tran cmbefore find vcm at=299.9n
meas tran cmlow min vcm from=300n to=302n
meas tran kickhigh max vd from=300n to=310n
meas tran kicklow min vd from=300n to=310n
meas tran atfall find vd at=302n
meas tran atnext find vd at=364n
meas tran answer find v(outp) at=301.9n
meas tran supplyafter avg i(vdd) from=450n to=490n
let kick_cm_mv = 1000*(cmbefore - cmlow)
let kick_charge_fc = 1e15*(@c.xlevel.c2p[capacitance] + @c.xlevel.cwinp[capacitance])*(cmbefore - cmlow)
let kick_differential_mv = 1000*max(abs(kickhigh - settled), abs(kicklow - settled))
let kick_at_fall_mv = 1000*(atfall - settled)
let kick_at_next_uv = 1e6*(atnext - settled)
let supply_after_decision_na = -1e9*supplyafter
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_charge_fc = $&kick_charge_fc"
echo "kick_differential_mv = $&kick_differential_mv"
echo "kick_at_fall_mv = $&kick_at_fall_mv"
echo "kick_at_next_uv = $&kick_at_next_uv"
echo "answer_v = $&answer"
echo "supply_after_decision_na = $&supply_after_decision_na"

* swap rising at 700 ns with the pads level
meas tran cmswap find vcm at=699.9n
meas tran dswap find vd at=699.9n
meas tran swaphigh max vcm from=700n to=720n
meas tran swaplow min vcm from=700n to=720n
meas tran swapdhigh max vd from=700n to=720n
meas tran swapdlow min vd from=700n to=720n
meas tran swapcm256 find vcm at=956n
meas tran swapd256 find vd at=956n
let injection_cm_mv = 1000*max(swaphigh - cmswap, cmswap - swaplow)
let injection_differential_uv = 1e6*max(swapdhigh - dswap, dswap - swapdlow)
let injection_at_256ns_uv = 1e6*(swapd256 - dswap)
echo "injection_cm_mv = $&injection_cm_mv"
echo "injection_differential_uv = $&injection_differential_uv"
echo "injection_at_256ns_uv = $&injection_at_256ns_uv"
destroy all

* The same swap with one switch 3 sigma off (30 mV over the root of its 4 fins, times 3)
alter @n.xlevel.nstraightp[delvtrand]=45m
tran 1p 1000n 0 20p
let vd = v(xlevel.inp) - v(xlevel.inn)
meas tran dswap find vd at=699.9n
meas tran swapdhigh max vd from=700n to=720n
meas tran swapdlow min vd from=700n to=720n
meas tran swapd64 find vd at=764n
meas tran swapd256 find vd at=956n
let mismatched_injection_uv = 1e6*max(swapdhigh - dswap, dswap - swapdlow)
let mismatched_injection_at_64ns_uv = 1e6*(swapd64 - dswap)
let mismatched_injection_at_256ns_uv = 1e6*(swapd256 - dswap)
echo "mismatched_injection_uv = $&mismatched_injection_uv"
echo "mismatched_injection_at_64ns_uv = $&mismatched_injection_at_64ns_uv"
echo "mismatched_injection_at_256ns_uv = $&mismatched_injection_at_256ns_uv"
echo "larix run complete"
.endc
.end
