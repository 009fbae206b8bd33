driver stack testbench: bias, cscg, tap_dac and termination at their operating point
.param wireload=1
.param termcode=27
.options rshunt=1e9

* supplies and reference
Vdd vdd 0 {vdd}
Vout vout 0 {vdd}
Vdacret dacret 0 0
Iref vdd iref 100u
Xbias iref nbias pbias nswing vdd 0 bias

* CS gates held at the gm3 levels at ss, the lowest high level, so outn is the pulled side
Vinp inp 0 {vdd*0.865}
Vinn inn 0 {vdd-0.35}

* FFE code 0 and the termination code, a low term bit turns its segment on
Vtapoff tapoff 0 0
Vc0 c0 0 {vdd*(1-(termcode-2*floor(termcode/2)))}
Vc1 c1 0 {vdd*(1-(floor(termcode/2)-2*floor(termcode/4)))}
Vc2 c2 0 {vdd*(1-(floor(termcode/4)-2*floor(termcode/8)))}
Vc3 c3 0 {vdd*(1-(floor(termcode/8)-2*floor(termcode/16)))}
Vc4 c4 0 {vdd*(1-(floor(termcode/16)-2*floor(termcode/32)))}
Vc5 c5 0 {vdd*(1-(floor(termcode/32)-2*floor(termcode/64)))}

* driver, with a probe between each CG drain and its pad
Xcscg inp inn midp midn cgp cgn mtail cgate nbias pbias vout 0 cscg
Vprobep cgp padp 0
Vproben cgn padn 0
Xdac tapoff tapoff tapoff 0 mtail mtail ltail iref vdd dacret tap_dac
Xtermp padp c0 c1 c2 c3 c4 c5 vout term
Xtermn padn c0 c1 c2 c3 c4 c5 vout term
Rfar padp padn 100
Cpadp padp 0 {200f*cfac}
Cpadn padn 0 {200f*cfac}
Iinj 0 padn dc 0 ac 1

.control
op
let pad_ma = i(vdacret)*1e3
let replica_error_v = v(mtail) - v(xbias.rtail)
echo "pad_current_ma = $&pad_ma"
echo "pad_low_v = $&v(padn)"
echo "mid_low_v = $&v(midn)"
echo "tail_v = $&v(mtail)"
echo "replica_tail_v = $&v(xbias.rtail)"
echo "replica_error_v = $&replica_error_v"
echo "iref_v = $&v(iref)"
echo "cgate_v = $&v(cgate)"
echo "released_mid_v = $&v(midp)"

* driving side's own output resistance, and the pad's, at 1 MHz, inside the boost loop's band
ac lin 1 1meg 1meg
let driver_rout = -real(v(padn)/i(vproben))
let pad_rout = real(v(padn))
echo "driver_rout_ohm = $&driver_rout"
echo "pad_rout_ohm = $&pad_rout"
echo "larix run complete"
.endc
.end
