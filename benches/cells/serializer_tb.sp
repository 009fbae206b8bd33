* serializer testbench: cmos2cml, retiming latches and both half-rate muxes
.param wireload=1
.param ck_first=100p lead=3
.param placement=2.5p skew=0
.param data_delay={ck_first + lead*125p - 31.25p + placement + skew}

* supplies, one per cell
Vbias vdd_bias 0 {vdd}
Vckbuf vdd_ckbuf 0 {vdd}
Vc2ce vdd_c2ce 0 {vdd}
Vc2co vdd_c2co 0 {vdd}
Ver vdd_er 0 {vdd}
Vor vdd_or 0 {vdd}
Vep vdd_ep 0 {vdd}
Vop vdd_op 0 {vdd}
Vmain vdd_main 0 {vdd}
Vpost vdd_post 0 {vdd}
Vload vdd_load 0 {vdd}

* reference current
Vref ref_supply 0 {vdd}
Iref ref_supply iref dc 100u
Rref ref_supply iref 10meg

* 8 GHz clock at CML levels through 50 ohm a side
Vckp ckp_source 0 pulse({vdd-0.25} {vdd} {ck_first-7.5p} 15p 15p 47.5p 125p)
Vckn ckn_source 0 pulse({vdd} {vdd-0.25} {ck_first-7.5p} 15p 15p 47.5p 125p)
Rckp ckp_source ck_in_p 50
Rckn ckn_source ck_in_n 50

* E and O at 8 Gb/s, the even and odd bits of PRBS7 (seed all ones), through 100 ohm
* stimulus written by benches/cells/stimulus.py, do not edit by hand
Vdep ep_source 0 pwl(
+ 0 {vdd} 492.5p {vdd} 507.5p 0 1242.5p 0 1257.5p {vdd} 1367.5p {vdd} 1382.5p 0 1992.5p 0 2007.5p {vdd} 2242.5p {vdd} 2257.5p 0
+ 2742.5p 0 2757.5p {vdd} 2867.5p {vdd} 2882.5p 0 2992.5p 0 3007.5p {vdd} 3117.5p {vdd} 3132.5p 0 3492.5p 0 3507.5p {vdd}
+ ) td={data_delay}
Vden en_source 0 pwl(
+ 0 0 492.5p 0 507.5p {vdd} 1242.5p {vdd} 1257.5p 0 1367.5p 0 1382.5p {vdd} 1992.5p {vdd} 2007.5p 0 2242.5p 0 2257.5p {vdd}
+ 2742.5p {vdd} 2757.5p 0 2867.5p 0 2882.5p {vdd} 2992.5p {vdd} 3007.5p 0 3117.5p 0 3132.5p {vdd} 3492.5p {vdd} 3507.5p 0
+ ) td={data_delay}
Vdop op_source 0 pwl(
+ 0 {vdd} 367.5p {vdd} 382.5p 0 742.5p 0 757.5p {vdd} 867.5p {vdd} 882.5p 0 1117.5p 0 1132.5p {vdd} 1242.5p {vdd} 1257.5p 0
+ 1492.5p 0 1507.5p {vdd} 1742.5p {vdd} 1757.5p 0 1867.5p 0 1882.5p {vdd} 2117.5p {vdd} 2132.5p 0 2242.5p 0 2257.5p {vdd} 2367.5p {vdd} 2382.5p 0
+ 2492.5p 0 2507.5p {vdd} 2742.5p {vdd} 2757.5p 0 2867.5p 0 2882.5p {vdd} 3367.5p {vdd} 3382.5p 0 3492.5p 0 3507.5p {vdd} 3742.5p {vdd} 3757.5p 0
+ ) td={data_delay}
Vdon on_source 0 pwl(
+ 0 0 367.5p 0 382.5p {vdd} 742.5p {vdd} 757.5p 0 867.5p 0 882.5p {vdd} 1117.5p {vdd} 1132.5p 0 1242.5p 0 1257.5p {vdd}
+ 1492.5p {vdd} 1507.5p 0 1742.5p 0 1757.5p {vdd} 1867.5p {vdd} 1882.5p 0 2117.5p 0 2132.5p {vdd} 2242.5p {vdd} 2257.5p 0 2367.5p 0 2382.5p {vdd}
+ 2492.5p {vdd} 2507.5p 0 2742.5p 0 2757.5p {vdd} 2867.5p {vdd} 2882.5p 0 3367.5p 0 3382.5p {vdd} 3492.5p {vdd} 3507.5p 0 3742.5p 0 3757.5p {vdd}
+ ) td={data_delay}
* end of stimulus
Rdep ep_source e_p 100
Rden en_source e_n 100
Rdop op_source o_p 100
Rdon on_source o_n 100

* serializer
Xbias iref nbias pbias nswing vdd_bias 0 bias
Xckbuf ck_in_p ck_in_n ck_p ck_n nswing vdd_ckbuf 0 cml_ckbuf
Xc2ce e_p e_n ec_p ec_n nswing vdd_c2ce 0 cmos2cml
Xc2co o_p o_n oc_p oc_n nswing vdd_c2co 0 cmos2cml
Xer ec_p ec_n ck_n ck_p er_p er_n nswing vdd_er 0 cml_latch
Xor oc_p oc_n ck_p ck_n or_p or_n nswing vdd_or 0 cml_latch
Xep er_p er_n ck_p ck_n ep_p ep_n nswing vdd_ep 0 cml_latch
Xop or_p or_n ck_n ck_p op_p op_n nswing vdd_op 0 cml_latch
Xmain er_p er_n or_p or_n ck_p ck_n mo_p mo_n nswing vdd_main 0 cml_mux2
Xpost op_p op_n ep_p ep_n ck_p ck_n po_p po_n nswing vdd_post 0 cml_mux2

* next stages: gm1 as the lane sizes it, and the tap's delay chain
Xgm1 mo_p mo_n gm_p gm_n nswing vdd_load 0 gm_stage pair=48 tail=92 load=375
Xdly po_p po_n dly_p dly_n nswing vdd_load 0 cml_dly

.control
set noaskquit

* pattern and timing constants, kept in the const plot for every later run
setplot const
compose even values 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1
compose odd values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0
let pairs = 32
let lead = 3
let step = 0.5p

tran 0.5p 4.6n 0 0.5p

* delays and data placement
let ck_in = v(ck_in_p) - v(ck_in_n)
let ck_out = v(ck_p) - v(ck_n)
let e_in = v(e_p) - v(e_n)
let e_out = v(ec_p) - v(ec_n)
let main_tran = v(mo_p) - v(mo_n)
meas tran t_ck_in when ck_in=0 rise=1
meas tran t_ck_out when ck_out=0 rise=1
meas tran t_e_in when e_in=0 cross=1
meas tran t_e_out when e_out=0 cross=1
meas tran t_main_20 when main_tran=-0.15 rise=5
meas tran t_main_80 when main_tran=0.15 rise=5
let ckbuf_delay_ps = (t_ck_out - t_ck_in)*1e12
let cmos2cml_delay_ps = (t_e_out - t_e_in)*1e12
let data_phase_ps = (t_e_out - (t_ck_out + (4 + lead)*125p - 31.25p))*1e12
let main_rise_ps = (t_main_80 - t_main_20)*1e12
print ckbuf_delay_ps cmos2cml_delay_ps data_phase_ps main_rise_ps

* cell currents
meas tran i_bias avg i(vbias) from=0.5n to=4.5n
meas tran i_iref avg i(vref) from=0.5n to=4.5n
meas tran i_ckbuf avg i(vckbuf) from=0.5n to=4.5n
meas tran i_c2ce avg i(vc2ce) from=0.5n to=4.5n
meas tran i_c2co avg i(vc2co) from=0.5n to=4.5n
meas tran i_er avg i(ver) from=0.5n to=4.5n
meas tran i_or avg i(vor) from=0.5n to=4.5n
meas tran i_ep avg i(vep) from=0.5n to=4.5n
meas tran i_op avg i(vop) from=0.5n to=4.5n
meas tran i_main avg i(vmain) from=0.5n to=4.5n
meas tran i_post avg i(vpost) from=0.5n to=4.5n
let cell_bias_ma = -i_bias*1e3
let cell_iref_ma = -i_iref*1e3
let cell_ckbuf_ma = -i_ckbuf*1e3
let cell_cmos2cml_e_ma = -i_c2ce*1e3
let cell_cmos2cml_o_ma = -i_c2co*1e3
let cell_latch_er_ma = -i_er*1e3
let cell_latch_or_ma = -i_or*1e3
let cell_latch_ep_ma = -i_ep*1e3
let cell_latch_op_ma = -i_op*1e3
let cell_mux_main_ma = -i_main*1e3
let cell_mux_post_ma = -i_post*1e3
let serializer_ma = cell_bias_ma + cell_iref_ma + cell_ckbuf_ma + cell_cmos2cml_e_ma + cell_cmos2cml_o_ma + cell_latch_er_ma + cell_latch_or_ma + cell_latch_ep_ma + cell_latch_op_ma + cell_mux_main_ma + cell_mux_post_ma
print cell_bias_ma cell_iref_ma cell_ckbuf_ma cell_cmos2cml_e_ma cell_cmos2cml_o_ma
print cell_latch_er_ma cell_latch_or_ma cell_latch_ep_ma cell_latch_op_ma cell_mux_main_ma cell_mux_post_ma serializer_ma

* headroom: bias, clock levels, tail and clock-pair drain voltages
let main_clock_vds = v(xmain.acommon) - v(xmain.tail)
let latch_clock_vds = v(xer.hold) - v(xer.tail)
meas tran nbias_v avg v(nbias) from=0.5n to=4.5n
meas tran pbias_v avg v(pbias) from=0.5n to=4.5n
meas tran clock_high_v max v(ck_p) from=0.5n to=4.5n
meas tran clock_low_v min v(ck_p) from=0.5n to=4.5n
meas tran tail_ckbuf_min_v min v(xckbuf.source) from=0.5n to=4.5n
meas tran tail_cmos2cml_v avg v(xc2ce.source) from=0.5n to=4.5n
meas tran tail_cmos2cml_min_v min v(xc2ce.source) from=0.5n to=4.5n
meas tran tail_latch_min_v min v(xer.tail) from=0.5n to=4.5n
meas tran tail_mux_min_v min v(xmain.tail) from=0.5n to=4.5n
meas tran clock_vds_latch_min_v min latch_clock_vds from=0.5n to=4.5n
meas tran clock_vds_mux_min_v min main_clock_vds from=0.5n to=4.5n
print nbias_v pbias_v clock_high_v clock_low_v tail_ckbuf_min_v tail_cmos2cml_v tail_cmos2cml_min_v
print tail_latch_min_v tail_mux_min_v clock_vds_latch_min_v clock_vds_mux_min_v
set t_ck = "$&t_ck_out"
let t_data_ps = t_e_out*1e12
set t_data = "$&t_data_ps"
set data_phase = "$&data_phase_ps"

* main output crossings against the clock
linearize v(mo_p) v(mo_n) v(po_p) v(po_n)
let main = v(mo_p) - v(mo_n)
let post = v(po_p) - v(po_n)
let n = length(main)
let begin = $t_ck + (lead + 1)*125p
let i = 1
let count = 0
let sum_all = 0
let sum_rise = 0
let n_rise = 0
let sum_fall = 0
let n_fall = 0
let phase_min = 1
let phase_max = -1
let post_sum = 0
let post_count = 0
while i lt n
  if time[i] gt begin
    if main[i-1]*main[i] lt 0
      let tx = time[i-1] + step*main[i-1]/(main[i-1] - main[i])
      let x = tx - $t_ck
      let half = floor(x/62.5p)
      let phase = x - half*62.5p
      let count = count + 1
      let sum_all = sum_all + phase
      let phase_min = phase_min*(phase_min lt phase) + phase*(phase le phase_min)
      let phase_max = phase_max*(phase_max gt phase) + phase*(phase ge phase_max)
      if half - 2*floor(half/2) lt 0.5
        let sum_rise = sum_rise + phase
        let n_rise = n_rise + 1
      else
        let sum_fall = sum_fall + phase
        let n_fall = n_fall + 1
      end
    end
    if post[i-1]*post[i] lt 0
      let tx = time[i-1] + step*post[i-1]/(post[i-1] - post[i])
      let x = tx - $t_ck
      let post_sum = post_sum + x - floor(x/62.5p)*62.5p
      let post_count = post_count + 1
    end
  end
  let i = i + 1
end
let main_delay = sum_all/count
let main_delay_ps = main_delay*1e12
let post_delay_ps = post_sum/post_count*1e12
let main_dj_ps = (phase_max - phase_min)*1e12
let main_duty_ps = (sum_rise/n_rise - sum_fall/n_fall)*1e12
let main_crossings = count
print main_delay_ps post_delay_ps main_dj_ps main_duty_ps main_crossings
set t_mux = "$&main_delay"

* bit order and swing at the middle of each bit
let errors = 0
let checked = 0
let high_sum = 0
let high_count = 0
let low_sum = 0
let low_count = 0
let eye_min = 1
let k = 0
while k lt pairs
  let t_e = $t_ck + (k + lead)*125p + $t_mux + 31.25p
  let i_e = floor(t_e/step + 0.5)
  let i_o = floor((t_e + 62.5p)/step + 0.5)
  let errors = errors + ((main[i_e] gt 0) ne even[k]) + ((main[i_o] gt 0) ne odd[k])
  let checked = checked + 2
  let eye_min = eye_min*(eye_min lt abs(main[i_e])) + abs(main[i_e])*(abs(main[i_e]) le eye_min)
  let eye_min = eye_min*(eye_min lt abs(main[i_o])) + abs(main[i_o])*(abs(main[i_o]) le eye_min)
  let high_sum = high_sum + v(mo_p)[i_e]*even[k] + v(mo_p)[i_o]*odd[k]
  let high_count = high_count + even[k] + odd[k]
  let low_sum = low_sum + v(mo_p)[i_e]*(1 - even[k]) + v(mo_p)[i_o]*(1 - odd[k])
  let low_count = low_count + 2 - even[k] - odd[k]
  if k gt 0
    let errors = errors + ((post[i_e] gt 0) ne odd[k-1]) + ((post[i_o] gt 0) ne even[k])
    let checked = checked + 2
  end
  let k = k + 1
end
let serializer_errors = errors
let serializer_bits = checked
let main_swing_mv = (high_sum/high_count - low_sum/low_count)*1e3
let main_eye_mv = eye_min*1e3
print serializer_errors serializer_bits main_swing_mv main_eye_mv

* Timing window. E and O move together away from the middle of the low half, and each
* direction stops at its first error. The sweep assumes errors only grow with the shift.
set late = 0
set early = 0
set late_open = 1
set early_open = 1
foreach shift 10 20 26 28 30 31 32 -10 -20 -26 -28 -30 -31 -32
  destroy all
  let skew_value = $shift*1e-12
  alterparam skew = $&skew_value
  reset
  tran 0.5p 4.6n 0 0.5p
  let e_out = v(ec_p) - v(ec_n)
  meas tran t_moved when e_out=0 cross=1
  let moved_ps = t_moved*1e12 - $t_data + $data_phase
  set moved = "$&moved_ps"
  linearize v(mo_p) v(mo_n) v(po_p) v(po_n)
  let main = v(mo_p) - v(mo_n)
  let post = v(po_p) - v(po_n)
  let errors = 0
  let k = 0
  while k lt pairs
    let t_e = $t_ck + (k + lead)*125p + $t_mux + 31.25p
    let i_e = floor(t_e/step + 0.5)
    let i_o = floor((t_e + 62.5p)/step + 0.5)
    let errors = errors + ((main[i_e] gt 0) ne even[k]) + ((main[i_o] gt 0) ne odd[k])
    if k gt 0
      let errors = errors + ((post[i_e] gt 0) ne odd[k-1]) + ((post[i_o] gt 0) ne even[k])
    end
    let k = k + 1
  end
  echo "E and O at $moved ps from the middle of the low half: $&errors errors"
  if $shift gt 0
    if errors gt 0
      set late_open = 0
    end
    if $late_open eq 1
      set late = "$moved"
    end
  else
    if errors gt 0
      set early_open = 0
    end
    if $early_open eq 1
      set early = "$moved"
    end
  end
end
setplot const
let window_late_ps = $late
let window_early_ps = $early
print window_early_ps window_late_ps
echo "larix run complete"
.endc
.end
