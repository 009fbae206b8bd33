ffe tap path testbench
.param wireload=1
.param fin_area=7.3e-16 fin_perimeter=5.4e-8
.param code0=1 code1=1 code2=1 flip=1
.param fb1code=4 fb2code=4 termcode=26

* Gmin stepping at the start of a code's transient met a singular matrix at tt once the
* predriver loads were raised, so every node gets 1 Gohm to ground as in the lane deck.
.options rshunt=1e9

* supplies, one a block
Vsup vdd 0 {vdd}
Vmainsup vdd_main 0 {vdd}
Vdlysup vdd_dly 0 {vdd}
Vtapsup vdd_tap 0 {vdd}
Vtermsup vdd_term 0 {vdd}

* bias cell, from the 100 uA reference
Vbiassup vdd_bias 0 {vdd}
Iref vdd_bias iref 100u
Xbias iref nbias pbias nswing vdd_bias 0 bias

* FFE code, 1 moves a unit to ftail
Vcode0 srccode0 0 {code0*vdd}
Vcode1 srccode1 0 {code1*vdd}
Vcode2 srccode2 0 {code2*vdd}
Rcode0 srccode0 t0 1k
Rcode1 srccode1 t1 1k
Rcode2 srccode2 t2 1k

* feedback and termination codes, a low term bit turns its segment on
Vf1b0 f1b0 0 {vdd*(fb1code-2*floor(fb1code/2))}
Vf1b1 f1b1 0 {vdd*(floor(fb1code/2)-2*floor(fb1code/4))}
Vf1b2 f1b2 0 {vdd*(floor(fb1code/4)-2*floor(fb1code/8))}
Vf2b0 f2b0 0 {vdd*(fb2code-2*floor(fb2code/2))}
Vf2b1 f2b1 0 {vdd*(floor(fb2code/2)-2*floor(fb2code/4))}
Vf2b2 f2b2 0 {vdd*(floor(fb2code/4)-2*floor(fb2code/8))}
Vc0 c0 0 {vdd*(1-(termcode-2*floor(termcode/2)))}
Vc1 c1 0 {vdd*(1-(floor(termcode/2)-2*floor(termcode/4)))}
Vc2 c2 0 {vdd*(1-(floor(termcode/4)-2*floor(termcode/8)))}
Vc3 c3 0 {vdd*(1-(floor(termcode/8)-2*floor(termcode/16)))}
Vc4 c4 0 {vdd*(1-(floor(termcode/16)-2*floor(termcode/32)))}
Vc5 c5 0 {vdd*(1-(floor(termcode/32)-2*floor(termcode/64)))}

* main and post data at the mux outputs, post one UI later
* stimulus written by benches/cells/stimulus.py, do not edit by hand
Vmainp srcmainp 0 pwl(
+ 0 {vdd-0.25} 200p {vdd-0.25} 215p {vdd} 1200p {vdd}
+ 1215p {vdd-0.25} 1450p {vdd-0.25} 1465p {vdd} 1700p {vdd}
+ 1715p {vdd-0.25} 1950p {vdd-0.25} 1965p {vdd} 2200p {vdd}
+ 2215p {vdd-0.25}
+ )
Vmainn srcmainn 0 pwl(
+ 0 {vdd} 200p {vdd} 215p {vdd-0.25} 1200p {vdd-0.25}
+ 1215p {vdd} 1450p {vdd} 1465p {vdd-0.25} 1700p {vdd-0.25}
+ 1715p {vdd} 1950p {vdd} 1965p {vdd-0.25} 2200p {vdd-0.25}
+ 2215p {vdd}
+ )
Vpostp srcpostp flipp pwl(
+ 0 {vdd-0.25} 700p {vdd-0.25} 715p {vdd} 1262.5p {vdd}
+ 1277.5p {vdd-0.25} 1512.5p {vdd-0.25} 1527.5p {vdd} 1762.5p {vdd}
+ 1777.5p {vdd-0.25} 2012.5p {vdd-0.25} 2027.5p {vdd} 2262.5p {vdd}
+ 2277.5p {vdd-0.25}
+ )
Vpostn srcpostn flipn pwl(
+ 0 {vdd} 700p {vdd} 715p {vdd-0.25} 1262.5p {vdd-0.25}
+ 1277.5p {vdd} 1512.5p {vdd} 1527.5p {vdd-0.25} 1762.5p {vdd-0.25}
+ 1777.5p {vdd} 2012.5p {vdd} 2027.5p {vdd-0.25} 2262.5p {vdd-0.25}
+ 2277.5p {vdd}
+ )
* end of stimulus
* flip raises post for the DC and AC runs only
Vflipp flipp 0 {0.25*flip}
Vflipn flipn 0 {-0.25*flip}
Rmainp srcmainp mainp 300
Rmainn srcmainn mainn 300
Rpostp srcpostp postp 300
Rpostn srcpostn postn 300

* main path, sizes as in the driver bench
Xgm1 mainp mainn a1p a1n nswing vdd_main 0 gm_stage pair=48 tail=92 load=375
Xgm2 a1p a1n a2p a2n nswing vdd_main 0 gm_stage pair=160 tail=188 load=238
Xgm3 a2p a2n a3p a3n nswing vdd_main 0 gm_stage pair=240 tail=282 load=209
Xfb1 a3p a3n a1p a1n f1b0 f1b1 f1b2 nbias vdd_main 0 fb_gm
Xshift midp midn shp shn pbias vdd_main 0 fb_shift
Xfb2 shp shn a2p a2n f2b0 f2b1 f2b2 nbias vdd_main 0 fb_gm
Xcscg a3p a3n midp midn mainp_out mainn_out maintail cgate nbias pbias vdd_main 0 cscg
Vmainoutp mainp_out padp 0
Vmainoutn mainn_out padn 0
Vmaintail maintail mtail 0

* post path
Xdly postp postn dlyp dlyn nswing vdd_dly 0 cml_dly
Xleg dlyp dlyn legp legn legtail vdd 0 ffe_leg
Vlegp legp padp 0
Vlegn legn padn 0
Vlegtail legtail ftail 0

* tail DAC
Xtap t0 t1 t2 0 mtail ftail ltail iref vdd_tap tapvss tap_dac
Vtapvss tapvss 0 0

* termination, pads and far end
Xtermp padp c0 c1 c2 c3 c4 c5 vdd_term term
Xtermn padn c0 c1 c2 c3 c4 c5 vdd_term term
Cpadp padp 0 {200f*cfac}
Cpadn padn 0 {200f*cfac}
Rfar padp padn 100

* output resistance probe
Iprobe 0 padp dc 0 ac 1

.control
set noaskquit

* DC and Rout at code 7 with main low and post high, so both legs pull padp
op
let tail_drop = v(padp) - v(ftail)
let leg_vgs = v(dlyp) - v(ftail)
let unit_vds = v(xtap.unit7)
let steer_vds = v(ftail) - v(xtap.unit7)
echo "op_pad_low_v = $&v(padp)"
echo "op_mtail_v = $&v(mtail)"
echo "op_ftail_v = $&v(ftail)"
echo "op_unit_vds_v = $&unit_vds"
echo "op_steer_vds_v = $&steer_vds"
echo "op_leg_vds_v = $&tail_drop"
echo "op_leg_vgs_v = $&leg_vgs"
echo "op_dly_high_v = $&v(dlyp)"
echo "op_dly_low_v = $&v(dlyn)"
ac lin 1 100meg 100meg
let pad_rout = real(v(padp))
let leg_rout = -real(v(padp)/i(vlegp))
let cscg_rout = -real(v(padp)/i(vmainoutp))
echo "pad_rout_ohm = $&pad_rout"
echo "ffe_leg_rout_ohm = $&leg_rout"
echo "cscg_rout_ohm = $&cscg_rout"
alterparam flip = 0

* every code: data, levels and currents
set previous = -1
set rising = 0
set counting = 1
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam code0 = $&b0
  alterparam code1 = $&b1
  alterparam code2 = $&b2
  reset
  tran 0.5p 2500p
  let vd = v(padp) - v(padn)
  let vmain = v(mainp) - v(mainn)
  let vpost = v(postp) - v(postn)

  * transition and steady bits over four runs of four
  let trans = 0
  let steady = 0
  foreach start 1.4e-9 1.65e-9 1.9e-9 2.15e-9
    meas tran tcross when vd=0 cross=1 td=$start
    let ttrans = tcross + 31.25e-12
    let tsteady = tcross + 218.75e-12
    meas tran vtrans find vd at=$&ttrans
    meas tran vsteady find vd at=$&tsteady
    let trans = trans + abs(vtrans)/4
    let steady = steady + abs(vsteady)/4
  end
  let deemph = 20*log10(trans/steady)
  let trans_mv = 1000*trans
  let steady_mv = 1000*steady
  echo "transition_mv_code$code = $&trans_mv"
  echo "steady_mv_code$code = $&steady_mv"
  echo "deemph_db_code$code = $&deemph"
  if $counting = 1
    if deemph > $previous
      let next = $rising + 1
      set rising = "$&next"
    else
      set counting = 0
    end
  end
  set previous = "$&deemph"

  * currents and tails
  meas tran itap avg i(vtapvss) from=100p to=2500p
  meas tran ileg avg i(vlegtail) from=100p to=2500p
  meas tran imain avg i(vmaintail) from=100p to=2500p
  meas tran idly avg i(vdlysup) from=100p to=2500p
  meas tran mtail_avg avg v(mtail) from=100p to=2500p
  meas tran ftail_avg avg v(ftail) from=100p to=2500p
  let itap_ma = 1000*itap
  let ileg_ma = 1000*ileg
  let imain_ma = 1000*imain
  let idly_ma = -1000*idly
  let static_db = 20*log10(itap/(itap - 2*ileg))
  echo "tap_dac_ma_code$code = $&itap_ma"
  echo "ffe_leg_ma_code$code = $&ileg_ma"
  echo "main_tail_ma_code$code = $&imain_ma"
  echo "cml_dly_ma_code$code = $&idly_ma"
  echo "deemph_static_db_code$code = $&static_db"
  echo "mtail_v_code$code = $&mtail_avg"
  echo "ftail_v_code$code = $&ftail_avg"
end
echo "deemph_monotonic_codes = $rising"

* code 7 is the last run: lowest levels in transient
let padlow = vecmin(v(padp))
if vecmin(v(padn)) < padlow
  let padlow = vecmin(v(padn))
end
let mtail_min = vecmin(v(mtail))
let ftail_min = vecmin(v(ftail))
let unit_min = vecmin(v(xtap.unit7))
echo "pad_min_v = $&padlow"
echo "mtail_min_v = $&mtail_min"
echo "ftail_min_v = $&ftail_min"
echo "unit_drain_min_v = $&unit_min"

* tap skew: main steps at 200 ps, post at 700 ps, each timed at its own 50 % point
meas tran vbefore find vd at=190p
meas tran vmiddle find vd at=690p
meas tran vafter find vd at=1190p
let mainmid = (vbefore + vmiddle)/2
let tapmid = (vmiddle + vafter)/2
meas tran tmainin when vmain=0 cross=1 td=150p
meas tran tpostin when vpost=0 cross=1 td=650p
meas tran tmainpad when vd=mainmid cross=1 td=200p
meas tran ttappad when vd=tapmid cross=1 td=700p
let main_latency = 1e12*(tmainpad - tmainin)
let tap_latency = 1e12*(ttappad - tpostin)
let skew = tap_latency - main_latency
echo "main_latency_ps = $&main_latency"
echo "tap_latency_ps = $&tap_latency"
echo "tap_skew_ps = $&skew"
echo "larix run complete"
.endc
.end
