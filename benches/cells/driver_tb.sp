driver testbench: gm1 to the pads, tap off
.param wireload=1
.param fin_area=7.3e-16 fin_perimeter=5.4e-8
.param fb1code=4 fb2code=4 termcode=19
.param ui=62.5p

* supplies, one a block
Vgm1 vgm1 0 {vdd}
Vgm2 vgm2 0 {vdd}
Vgm3 vgm3 0 {vdd}
Vfb1 vfb1 0 {vdd}
Vfb2 vfb2 0 {vdd}
Vshift vshift 0 {vdd}
Vcscg vcscg 0 {vdd}
Vterm vterm 0 {vdd}
Vbias vbias 0 {vdd}

* bias cell, from the 100 uA reference
Iref vbias iref 100u
Xbias iref nbias pbias nswing vbias 0 bias

* main mux output: step at 100 ps, then 48 bits of PRBS7 from 600 ps, 300 ohm a side
* stimulus written by benches/cells/stimulus.py, do not edit by hand
Vsrcp srcp statep pwl(0p {vdd-0.25} 92.5p {vdd-0.25} 107.5p {vdd} 1030p {vdd} 1045p {vdd-0.25} 1405p {vdd-0.25} 1420p {vdd} 1467.5p {vdd} 1482.5p {vdd-0.25} 1780p {vdd-0.25} 1795p {vdd} 1905p {vdd} 1920p {vdd-0.25} 2155p {vdd-0.25} 2170p {vdd} 2217.5p {vdd} 2232.5p {vdd-0.25} 2280p {vdd-0.25} 2295p {vdd} 2342.5p {vdd} 2357.5p {vdd-0.25} 2530p {vdd-0.25} 2545p {vdd} 2780p {vdd} 2795p {vdd-0.25} 2905p {vdd-0.25} 2920p {vdd} 2967.5p {vdd} 2982.5p {vdd-0.25} 3155p {vdd-0.25} 3170p {vdd} 3217.5p {vdd} 3232.5p {vdd-0.25} 3280p {vdd-0.25} 3295p {vdd} 3405p {vdd} 3420p {vdd-0.25} 3530p {vdd-0.25} 3545p {vdd})
Vsrcn srcn staten pwl(0p {vdd} 92.5p {vdd} 107.5p {vdd-0.25} 1030p {vdd-0.25} 1045p {vdd} 1405p {vdd} 1420p {vdd-0.25} 1467.5p {vdd-0.25} 1482.5p {vdd} 1780p {vdd} 1795p {vdd-0.25} 1905p {vdd-0.25} 1920p {vdd} 2155p {vdd} 2170p {vdd-0.25} 2217.5p {vdd-0.25} 2232.5p {vdd} 2280p {vdd} 2295p {vdd-0.25} 2342.5p {vdd-0.25} 2357.5p {vdd} 2530p {vdd} 2545p {vdd-0.25} 2780p {vdd-0.25} 2795p {vdd} 2905p {vdd} 2920p {vdd-0.25} 2967.5p {vdd-0.25} 2982.5p {vdd} 3155p {vdd} 3170p {vdd-0.25} 3217.5p {vdd-0.25} 3232.5p {vdd} 3280p {vdd} 3295p {vdd-0.25} 3405p {vdd-0.25} 3420p {vdd} 3530p {vdd} 3545p {vdd-0.25})
* end of stimulus
Vstatep statep 0 0
Vstaten staten 0 0
Rsrcp srcp inp 300
Rsrcn srcn inn 300

* feedback codes
Vf1b0 f1b0 0 {vdd*(fb1code-2*floor(fb1code/2))}
Vf1b1 f1b1 0 {vdd*(floor(fb1code/2)-2*floor(fb1code/4))}
Vf1b2 f1b2 0 {vdd*(floor(fb1code/4)-2*floor(fb1code/8))}
Vf2b0 f2b0 0 {vdd*(fb2code-2*floor(fb2code/2))}
Vf2b1 f2b1 0 {vdd*(floor(fb2code/2)-2*floor(fb2code/4))}
Vf2b2 f2b2 0 {vdd*(floor(fb2code/4)-2*floor(fb2code/8))}

* termination code, a low bit turns its segment on
Vc0 c0 0 {vdd*(1-(termcode-2*floor(termcode/2)))}
Vc1 c1 0 {vdd*(1-(floor(termcode/2)-2*floor(termcode/4)))}
Vc2 c2 0 {vdd*(1-(floor(termcode/4)-2*floor(termcode/8)))}
Vc3 c3 0 {vdd*(1-(floor(termcode/8)-2*floor(termcode/16)))}
Vc4 c4 0 {vdd*(1-(floor(termcode/16)-2*floor(termcode/32)))}
Vc5 c5 0 {vdd*(1-(floor(termcode/32)-2*floor(termcode/64)))}

* Gm chain, 0.8, 1.6 and 2.4 mA
Xgm1 inp inn a1p a1n nswing vgm1 0 gm_stage pair=48 tail=92 load=375
Xgm2 a1p a1n a2p a2n nswing vgm2 0 gm_stage pair=160 tail=188 load=238
Xgm3 a2p a2n a3p a3n nswing vgm3 0 gm_stage pair=240 tail=282 load=209

* feedback
Xfb1 a3p a3n a1p a1n f1b0 f1b1 f1b2 nbias vfb1 0 fb_gm
Xshift midp midn shp shn pbias vshift 0 fb_shift
Xfb2 shp shn a2p a2n f2b0 f2b1 f2b2 nbias vfb2 0 fb_gm cdege=10f

* main driver and its tail DAC at FFE code 0, every unit on the main tail
Xcscg a3p a3n midp midn padp padn tail cgate nbias pbias vcscg 0 cscg
Xdac tapoff tapoff tapoff 0 tail tail ltail iref vcscg dacret tap_dac
Vtapoff tapoff 0 0
Vdacret dacret 0 0

* termination, pads, far end
Xtermp padp c0 c1 c2 c3 c4 c5 vterm term
Xtermn padn c0 c1 c2 c3 c4 c5 vterm term
Cpadp padp 0 {200f*cfac}
Cpadn padn 0 {200f*cfac}
Rfar padp padn 100

* small-signal injection at the pads
Iinjp 0 padp dc 0 ac 0
Iinjn 0 padn dc 0 ac 0

.control
set wr_singlescale
set sent = ( 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 )

* bias point with the input low, so padp is the pulled side
op
echo "pad_low_v = $&v(padp)"
echo "pad_high_v = $&v(padn)"
let tail_vds = v(tail)
let cs_vds = v(midp) - v(tail)
let cg_vds = v(padp) - v(midp)
echo "tail_vds_v = $&tail_vds"
echo "cs_vds_v = $&cs_vds"
echo "cg_vds_v = $&cg_vds"
echo "mid_low_v = $&v(midp)"
echo "iref_v = $&v(iref)"
echo "replica_tail_v = $&v(xbias.rtail)"
echo "replica_cascode_gate_v = $&v(xbias.rcgate)"
echo "shift_out_low_v = $&v(shp)"
echo "mid_high_v = $&v(midn)"
echo "shift_out_high_v = $&v(shn)"
echo "gm1_out_low_v = $&v(a1p)"
echo "gm1_out_high_v = $&v(a1n)"
echo "gm2_out_low_v = $&v(a2p)"
echo "gm2_out_high_v = $&v(a2n)"
echo "gm3_out_low_v = $&v(a3p)"
echo "gm3_out_high_v = $&v(a3n)"
let pad_ma = -i(vterm)*1e3
let sink_ma = i(vdacret)*1e3
let gm1_ma = @n.xgm1.ntail[ids]*1e3
let gm2_ma = @n.xgm2.ntail[ids]*1e3
let gm3_ma = @n.xgm3.ntail[ids]*1e3
let fb1_ma = (@n.xfb1.nt0p[ids] + @n.xfb1.nt0n[ids] + @n.xfb1.nt1p[ids] + @n.xfb1.nt1n[ids] + @n.xfb1.nt2p[ids] + @n.xfb1.nt2n[ids] + @n.xfb1.nd0[ids] + @n.xfb1.nd1[ids] + @n.xfb1.nd2[ids])*1e3
let fb2_ma = (@n.xfb2.nt0p[ids] + @n.xfb2.nt0n[ids] + @n.xfb2.nt1p[ids] + @n.xfb2.nt1n[ids] + @n.xfb2.nt2p[ids] + @n.xfb2.nt2n[ids] + @n.xfb2.nd0[ids] + @n.xfb2.nd1[ids] + @n.xfb2.nd2[ids])*1e3
let shift_ma = -i(vshift)*1e3
let gate_ma = -i(vcscg)*1e3
echo "pad_current_ma = $&pad_ma"
echo "sink_current_ma = $&sink_ma"
echo "gm1_current_ma = $&gm1_ma"
echo "gm2_current_ma = $&gm2_ma"
echo "gm3_current_ma = $&gm3_ma"
echo "fb1_current_ma = $&fb1_ma"
echo "fb2_current_ma = $&fb2_ma"
echo "shift_current_ma = $&shift_ma"
echo "cscg_gate_bias_ma = $&gate_ma"
set vddv = "$&v(vgm1)"
set code1b0 = "$&v(f1b0)"
set code1b1 = "$&v(f1b1)"
set code1b2 = "$&v(f1b2)"
set code2b0 = "$&v(f2b0)"
set code2b1 = "$&v(f2b1)"
set code2b2 = "$&v(f2b2)"

* feedback headroom at codes 0 and 7
foreach code 0 7
  let bit = $code/7*$vddv
  alter vf1b0 $&bit
  alter vf1b1 $&bit
  alter vf1b2 $&bit
  alter vf2b0 $&bit
  alter vf2b1 $&bit
  alter vf2b2 $&bit
  op
  let pair1 = v(a1p) - v(xfb1.sp)
  let pair1n = v(a1n) - v(xfb1.sn)
  let pair1 = pair1*(pair1 lt pair1n) + pair1n*(pair1 ge pair1n)
  let tail1 = v(xfb1.sp)*(v(xfb1.sp) lt v(xfb1.sn)) + v(xfb1.sn)*(v(xfb1.sp) ge v(xfb1.sn))
  let dummy1 = v(a1p)*(v(a1p) lt v(a1n)) + v(a1n)*(v(a1p) ge v(a1n)) - v(xfb1.sd)
  let dtail1 = v(xfb1.sd)
  let pair2 = v(a2p) - v(xfb2.sp)
  let pair2n = v(a2n) - v(xfb2.sn)
  let pair2 = pair2*(pair2 lt pair2n) + pair2n*(pair2 ge pair2n)
  let tail2 = v(xfb2.sp)*(v(xfb2.sp) lt v(xfb2.sn)) + v(xfb2.sn)*(v(xfb2.sp) ge v(xfb2.sn))
  let dummy2 = v(a2p)*(v(a2p) lt v(a2n)) + v(a2n)*(v(a2p) ge v(a2n)) - v(xfb2.sd)
  let dtail2 = v(xfb2.sd)
  let load1 = (v(a1p) + v(a1n))/2
  let load2 = (v(a2p) + v(a2n))/2
  let fb1_ma = (@n.xfb1.nt0p[ids] + @n.xfb1.nt0n[ids] + @n.xfb1.nt1p[ids] + @n.xfb1.nt1n[ids] + @n.xfb1.nt2p[ids] + @n.xfb1.nt2n[ids] + @n.xfb1.nd0[ids] + @n.xfb1.nd1[ids] + @n.xfb1.nd2[ids])*1e3
  let fb1_sig_ma = (@n.xfb1.nt0p[ids] + @n.xfb1.nt0n[ids] + @n.xfb1.nt1p[ids] + @n.xfb1.nt1n[ids] + @n.xfb1.nt2p[ids] + @n.xfb1.nt2n[ids])*1e3
  if $code = 0
    echo "fb1_dummy_vds_code0_v = $&dummy1"
    echo "fb1_dummy_tail_vds_code0_v = $&dtail1"
    echo "fb2_dummy_vds_code0_v = $&dummy2"
    echo "fb2_dummy_tail_vds_code0_v = $&dtail2"
  else
    echo "fb1_pair_vds_code7_v = $&pair1"
    echo "fb1_tail_vds_code7_v = $&tail1"
    echo "fb2_pair_vds_code7_v = $&pair2"
    echo "fb2_tail_vds_code7_v = $&tail2"
  end
  echo "gm1_out_cm_code{$code}_v = $&load1"
  echo "gm2_out_cm_code{$code}_v = $&load2"
  echo "fb1_total_code{$code}_ma = $&fb1_ma"
  echo "fb1_signal_code{$code}_ma = $&fb1_sig_ma"
end

* step and PRBS7, default codes and then both loops off
foreach fb 1 0
  if $fb = 1
    alter vf1b0 $code1b0
    alter vf1b1 $code1b1
    alter vf1b2 $code1b2
    alter vf2b0 $code2b0
    alter vf2b1 $code2b1
    alter vf2b2 $code2b2
  else
    alter vf1b0 0
    alter vf1b1 0
    alter vf1b2 0
    alter vf2b0 0
    alter vf2b1 0
    alter vf2b2 0
  end
  tran 0.5p 3.7n
  let vdiff = v(padp) - v(padn)
  let vin = v(inp) - v(inn)

  * rising step at 100 ps, falling edge at 1037.5 ps after seven ones
  meas tran m_initial avg vdiff from=40p to=95p
  meas tran m_final avg vdiff from=450p to=1000p
  meas tran m_peak max vdiff from=100p to=1020p
  meas tran m_low avg vdiff from=1300p to=1400p
  meas tran m_dip min vdiff from=1040p to=1400p
  let swing = m_final - m_initial
  let rise_over = (m_peak - m_final)/swing*100
  let fall_over = (m_low - m_dip)/(m_final - m_low)*100
  let over = rise_over*(rise_over gt fall_over) + fall_over*(rise_over le fall_over)
  let v20 = m_initial + 0.2*swing
  let v80 = m_initial + 0.8*swing
  meas tran m_t20 when vdiff=$&v20 rise=1 from=100p
  meas tran m_t80 when vdiff=$&v80 rise=1 from=100p
  let rise = (m_t80 - m_t20)*1e12
  meas tran m_tin when vin=0 rise=1 from=90p
  meas tran m_tout when vdiff=0 rise=1 from=100p
  let latency = (m_tout - m_tin)*1e12
  let f20 = m_low + 0.8*(m_final - m_low)
  let f80 = m_low + 0.2*(m_final - m_low)
  meas tran m_f20 when vdiff=$&f20 fall=1 from=1000p
  meas tran m_f80 when vdiff=$&f80 fall=1 from=1000p
  let fall = (m_f80 - m_f20)*1e12
  meas tran m_fin when vin=0 fall=1 from=1000p
  meas tran m_fout when vdiff=0 fall=1 from=1000p
  let latency_fall = (m_fout - m_fin)*1e12

  let swing_mv = swing*1e3
  if $fb = 1
    echo "overshoot_pct = $&over"
    echo "overshoot_rise_pct = $&rise_over"
    echo "overshoot_fall_pct = $&fall_over"
    echo "rise_ps = $&rise"
    echo "fall_ps = $&fall"
    echo "step_swing_mvppd = $&swing_mv"
    echo "latency_ps = $&latency"
    echo "latency_fall_ps = $&latency_fall"
    echo "$&latency" > latency.txt
  else
    echo "overshoot_nofb_pct = $&over"
    echo "rise_nofb_ps = $&rise"
    echo "fall_nofb_ps = $&fall"
    echo "step_swing_nofb_mvppd = $&swing_mv"
    echo "latency_nofb_ps = $&latency"
  end

  * PRBS7 sampled at the bit centres, shifted by the latency
  set delay = "$&latency"
  linearize v(padp) v(padn)
  let vd = v(padp) - v(padn)
  let k = 0
  let errors = 0
  let worst = 1
  let top = 0
  foreach bit $sent
    let index = floor((600e-12 + (k + 0.5)*62.5e-12 + $delay*1e-12)/0.5e-12 + 0.5)
    let margin = vd[index]*(2*$bit - 1)
    let errors = errors + (margin le 0)
    let worst = worst*(worst lt margin) + margin*(worst ge margin)
    let top = top*(top gt margin) + margin*(top le margin)
    let k = k + 1
  end
  let worst_mv = worst*1e3
  let top_mv = top*1e3
  if $fb = 1
    echo "prbs_bits = $&k"
    echo "prbs_bit_errors = $&errors"
    echo "prbs_min_mv = $&worst_mv"
    echo "prbs_max_mv = $&top_mv"
  else
    echo "prbs_bit_errors_nofb = $&errors"
    echo "prbs_min_nofb_mv = $&worst_mv"
  end
end

* output resistance and return loss, 100 ohm taken out of the measured Z
alter vf1b0 $code1b0
alter vf1b1 $code1b1
alter vf1b2 $code1b2
alter vf2b0 $code2b0
alter vf2b1 $code2b1
alter vf2b2 $code2b2
set worst_rl = 100
foreach state 0 1
  if $state = 1
    alter vstatep 0.25
    alter vstaten -0.25
  end
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 0
  ac lin 80 0.1G 8G
  let zpp = v(padp)
  let znp = v(padn)
  set first = "$curplot"
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 1
  ac lin 80 0.1G 8G
  let zpn = v(padp)
  let znn = v(padn)
  let zpp = {$first}.zpp
  let znp = {$first}.znp
  let det = zpp*znn - zpn*znp
  let ypp = znn/det - 0.01
  let ynn = zpp/det - 0.01
  let ypn = -zpn/det + 0.01
  let ynp = -znp/det + 0.01
  let zdiff = 4/(ypp - ypn - ynp + ynn)
  let rl = -20*log10(mag((zdiff - 100)/(zdiff + 100)))
  let rl_min = vecmin(rl)
  let rp = 1/real(ypp[0])
  let rn = 1/real(ynn[0])
  let cside = 2*imag(1/zdiff[79])/(2*pi*8e9)*1e15
  if $state = 0
    echo "rout_p_low_ohm = $&rp"
    echo "rout_n_high_ohm = $&rn"
    echo "rl_min_low_db = $&rl_min"
    echo "pad_side_cap_8g_ff = $&cside"
  else
    echo "rout_p_high_ohm = $&rp"
    echo "rout_n_low_ohm = $&rn"
    echo "rl_min_high_db = $&rl_min"
  end
end

echo "larix run complete"
.endc
.end
