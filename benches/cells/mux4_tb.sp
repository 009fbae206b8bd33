Larix mux4 testbench: qbuf and both mux4 on PRBS7 lanes, windows and lane timing
.param wireload=1

* The operating point failed at ss_cold (gmin and source stepping), so every node gets 1 Gohm
* to ground as in the lane deck.
.options rshunt=1e9

* Every lane changes delta after a rise of c0 (50 % points at the sources), and the bench
* moves delta to find the edges of the lane window.
.param delta=1.25e-10

* supplies, one a block
Vqbuf vddq 0 {vdd}
Veven vdde 0 {vdd}
Vodd vddo 0 {vdd}
Vload vddl 0 {vdd}

* 2 GHz phases, c0 rising at 400 ps and every 500 ps after
Vc0 c0s 0 pulse({vdd} 0 140p 20p 20p 230p 500p)
Vc90 c90s 0 pulse(0 {vdd} 15p 20p 20p 230p 500p)
Vc180 c180s 0 pulse(0 {vdd} 140p 20p 20p 230p 500p)
Vc270 c270s 0 pulse({vdd} 0 15p 20p 20p 230p 500p)
Rc0 c0s ci0 100
Rc90 c90s ci90 100
Rc180 c180s ci180 100
Rc270 c270s ci270 100

* Lanes of serial PRBS7 as the gearbox splits it: lane j of the even mux carries bits
* 8g+2j and lane j of the odd mux bits 8g+2j+1 of group g. Written for delta=0, then
* shifted by td, so every edge sits at 400 ps + 500 ps * g + delta.
* stimulus written by benches/cells/stimulus.py, do not edit by hand
* e0 10001011001110101
Ve0 e0s 0 pwl(0 {vdd} 590p {vdd} 610p 0 1090p 0 1110p 0 1590p 0 1610p 0 2090p 0 2110p {vdd} 2590p {vdd} 2610p 0 3090p 0 3110p {vdd} 3590p {vdd} 3610p {vdd} 4090p {vdd} 4110p 0 4590p 0 4610p 0 5090p 0 5110p {vdd} 5590p {vdd} 5610p {vdd} 6090p {vdd} 6110p {vdd} 6590p {vdd} 6610p 0 7090p 0 7110p {vdd} 7590p {vdd} 7610p 0 8090p 0 8110p {vdd}) td={delta+3e-10}
* e1 10001001001101101
Ve1 e1s 0 pwl(0 {vdd} 590p {vdd} 610p 0 1090p 0 1110p 0 1590p 0 1610p 0 2090p 0 2110p {vdd} 2590p {vdd} 2610p 0 3090p 0 3110p 0 3590p 0 3610p {vdd} 4090p {vdd} 4110p 0 4590p 0 4610p 0 5090p 0 5110p {vdd} 5590p {vdd} 5610p {vdd} 6090p {vdd} 6110p 0 6590p 0 6610p {vdd} 7090p {vdd} 7110p {vdd} 7590p {vdd} 7610p 0 8090p 0 8110p {vdd}) td={delta+3e-10}
* e2 10100101110111001
Ve2 e2s 0 pwl(0 {vdd} 590p {vdd} 610p 0 1090p 0 1110p {vdd} 1590p {vdd} 1610p 0 2090p 0 2110p 0 2590p 0 2610p {vdd} 3090p {vdd} 3110p 0 3590p 0 3610p {vdd} 4090p {vdd} 4110p {vdd} 4590p {vdd} 4610p {vdd} 5090p {vdd} 5110p 0 5590p 0 5610p {vdd} 6090p {vdd} 6110p {vdd} 6590p {vdd} 6610p {vdd} 7090p {vdd} 7110p 0 7590p 0 7610p 0 8090p 0 8110p {vdd}) td={delta+3e-10}
* e3 10000001000001100
Ve3 e3s 0 pwl(0 {vdd} 590p {vdd} 610p 0 1090p 0 1110p 0 1590p 0 1610p 0 2090p 0 2110p 0 2590p 0 2610p 0 3090p 0 3110p 0 3590p 0 3610p {vdd} 4090p {vdd} 4110p 0 4590p 0 4610p 0 5090p 0 5110p 0 5590p 0 5610p 0 6090p 0 6110p 0 6590p 0 6610p {vdd} 7090p {vdd} 7110p {vdd} 7590p {vdd} 7610p 0 8090p 0 8110p 0) td={delta+3e-10}
* o0 10011111010000111
Vo0 o0s 0 pwl(0 {vdd} 590p {vdd} 610p 0 1090p 0 1110p 0 1590p 0 1610p {vdd} 2090p {vdd} 2110p {vdd} 2590p {vdd} 2610p {vdd} 3090p {vdd} 3110p {vdd} 3590p {vdd} 3610p {vdd} 4090p {vdd} 4110p 0 4590p 0 4610p {vdd} 5090p {vdd} 5110p 0 5590p 0 5610p 0 6090p 0 6110p 0 6590p 0 6610p 0 7090p 0 7110p {vdd} 7590p {vdd} 7610p {vdd} 8090p {vdd} 8110p {vdd}) td={delta+3e-10}
* o1 10110111101100011
Vo1 o1s 0 pwl(0 {vdd} 590p {vdd} 610p 0 1090p 0 1110p {vdd} 1590p {vdd} 1610p {vdd} 2090p {vdd} 2110p 0 2590p 0 2610p {vdd} 3090p {vdd} 3110p {vdd} 3590p {vdd} 3610p {vdd} 4090p {vdd} 4110p {vdd} 4590p {vdd} 4610p 0 5090p 0 5110p {vdd} 5590p {vdd} 5610p {vdd} 6090p {vdd} 6110p 0 6590p 0 6610p 0 7090p 0 7110p 0 7590p 0 7610p {vdd} 8090p {vdd} 8110p {vdd}) td={delta+3e-10}
* o2 11001010101111111
Vo2 o2s 0 pwl(0 {vdd} 590p {vdd} 610p {vdd} 1090p {vdd} 1110p 0 1590p 0 1610p 0 2090p 0 2110p {vdd} 2590p {vdd} 2610p 0 3090p 0 3110p {vdd} 3590p {vdd} 3610p 0 4090p 0 4110p {vdd} 4590p {vdd} 4610p 0 5090p 0 5110p {vdd} 5590p {vdd} 5610p {vdd} 6090p {vdd} 6110p {vdd} 6590p {vdd} 6610p {vdd} 7090p {vdd} 7110p {vdd} 7590p {vdd} 7610p {vdd} 8090p {vdd} 8110p {vdd}) td={delta+3e-10}
* o3 00010100011110010
Vo3 o3s 0 pwl(0 0 590p 0 610p 0 1090p 0 1110p 0 1590p 0 1610p {vdd} 2090p {vdd} 2110p 0 2590p 0 2610p {vdd} 3090p {vdd} 3110p 0 3590p 0 3610p 0 4090p 0 4110p 0 4590p 0 4610p {vdd} 5090p {vdd} 5110p {vdd} 5590p {vdd} 5610p {vdd} 6090p {vdd} 6110p {vdd} 6590p {vdd} 6610p 0 7090p 0 7110p 0 7590p 0 7610p {vdd} 8090p {vdd} 8110p 0) td={delta+3e-10}
* end of stimulus
Re0 e0s e0 100
Re1 e1s e1 100
Re2 e2s e2 100
Re3 e3s e3 100
Ro0 o0s o0 100
Ro1 o1s o1 100
Ro2 o2s o2 100
Ro3 o3s o3 100

* clock buffer and the two muxes
Xqbuf ci0 ci90 ci180 ci270 co0 co90 co180 co270 vddq 0 qbuf
Xeven e0 e1 e2 e3 co0 co90 co180 co270 qe qbe vdde 0 mux4
Xodd o0 o1 o2 o3 co0 co90 co180 co270 qo qbo vddo 0 mux4

* next stage, as in the lane
Iref vddl iref 100u
Xbias iref nbias pbias nswing vddl 0 bias
Xconve qe qbe cpe cne nswing vddl 0 cmos2cml
Xconvo qo qbo cpo cno nswing vddl 0 cmos2cml

.save v(qe) v(qbe) v(qo) v(qbo) v(ci0) v(ci90) v(ci180) v(ci270) v(vddq) i(vqbuf) i(veven) i(vodd)

.control
set noaskquit

* PRBS7 from all ones, serial bits 0 to 135
setplot const
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0
let tzero = 400e-12
let tsample = 100e-12
let errors_main = 0
let bits_main = 0
let delays_ps = vector(8)
let spread_ps = vector(2)
let risefall_ps = vector(2)
let currents_ua = vector(3)

* One run at the centre of the window for the figures, then bisections on each edge with
* shorter runs. A lane edge that comes too early gets the group captured one cycle early,
* and one that comes too late lets it slip a cycle, so both edges show as bit errors.
let steps = 7
let trials = 1 + 2*steps
let trial = 0
let early_fail = -250e-12
let early_pass = 0
let late_pass = 250e-12
let late_fail = 500e-12

while trial < trials
  setplot const
  if trial = 0
    let delta_now = 125e-12
    let groups = 16
  else
    let groups = 4
    if trial <= steps
      let delta_now = (early_fail + early_pass)/2
    else
      let delta_now = (late_pass + late_fail)/2
    end
  end
  let tstop = tzero + 500e-12*(groups + 2) + 100e-12
  alterparam delta = $&delta_now
  reset
  tran 1p $&tstop 0 1p
  linearize
  let dqe = v(qe) - v(qbe)
  let dqo = v(qo) - v(qbo)

  * bit check, group 0 is lead-in
  let errors = 0
  let group = 1
  while group <= const.groups
    let lane = 0
    while lane < 4
      let idx = floor((const.tzero + 500e-12*(group + 1) + 125e-12*lane + const.tsample)/1e-12 + 0.5)
      let serial = 8*group + 2*lane
      let bit = 0
      if dqe[idx] > 0
        let bit = 1
      end
      if abs(bit - const.prbs[serial]) > 0.5
        let errors = errors + 1
      end
      let bit = 0
      if dqo[idx] > 0
        let bit = 1
      end
      if abs(bit - const.prbs[serial + 1]) > 0.5
        let errors = errors + 1
      end
      let lane = lane + 1
    end
    let group = group + 1
  end

  if const.trial = 0
    let const.errors_main = errors
    let const.bits_main = 8*const.groups

    * phase rises at the qbuf inputs, as offsets from their nominal times
    let vhalf = mean(v(vddq))/2
    let nominal = vector(4)
    let nominal[0] = 900
    let nominal[1] = 525
    let nominal[2] = 650
    let nominal[3] = 775
    let offset = vector(4)
    let phase = 0
    while phase < 4
      if phase = 0
        let clock = v(ci0)
      end
      if phase = 1
        let clock = v(ci90)
      end
      if phase = 2
        let clock = v(ci180)
      end
      if phase = 3
        let clock = v(ci270)
      end
      let kk = nominal[phase] - 20
      while clock[kk] < vhalf
        let kk = kk + 1
      end
      let offset[phase] = (kk - 1 + (vhalf - clock[kk - 1])/(clock[kk] - clock[kk - 1]) - nominal[phase])*1e-12
      let phase = phase + 1
    end

    * q and qb crossing after every window start that carries a change
    let dsum = vector(8)*0
    let dcount = vector(8)*0
    let dmin = vector(2)*0 + 1
    let dmax = vector(2)*0 - 1
    let rsum = vector(2)*0
    let rcount = vector(2)*0
    let fsum = vector(2)*0
    let fcount = vector(2)*0
    let mux = 0
    while mux < 2
      if mux = 0
        let dq = dqe
      else
        let dq = dqo
      end
      let group = 1
      while group <= const.groups
        let lane = 0
        while lane < 4
          let serial = 8*group + 2*lane + mux
          if abs(const.prbs[serial] - const.prbs[serial - 2]) > 0.5
            let tstart = const.tzero + 500e-12*(group + 1) + 125e-12*lane
            let kk = floor((tstart + const.tsample)/1e-12 + 0.5) - 124
            let kend = kk + 124
            let sign = 2*const.prbs[serial] - 1
            while dq[kk]*sign < 0
              let kk = kk + 1
              if kk >= kend
                break
              end
            end
            let tcross = (kk - 1 + dq[kk - 1]/(dq[kk - 1] - dq[kk]))*1e-12
            let delay = tcross - tstart - offset[lane]
            let slot = 4*mux + lane
            let dsum[slot] = dsum[slot] + delay
            let dcount[slot] = dcount[slot] + 1
            let dmin[mux] = min(dmin[mux], delay)
            let dmax[mux] = max(dmax[mux], delay)
            if sign > 0
              let rsum[mux] = rsum[mux] + delay
              let rcount[mux] = rcount[mux] + 1
            else
              let fsum[mux] = fsum[mux] + delay
              let fcount[mux] = fcount[mux] + 1
            end
          end
          let lane = lane + 1
        end
        let group = group + 1
      end
      let mux = mux + 1
    end
    let const.delays_ps = dsum/dcount*1e12
    let const.spread_ps = (dmax - dmin)*1e12
    let const.risefall_ps = (rsum/rcount - fsum/fcount)*1e12

    * supply currents over the checked groups
    let kfrom = floor((const.tzero + 1000e-12)/1e-12 + 0.5)
    let kto = kfrom + 500*const.groups
    let supply = i(vqbuf)
    let cur = vector(3)
    let cur[0] = -mean(supply[kfrom, kto])*1e6
    let supply = i(veven)
    let cur[1] = -mean(supply[kfrom, kto])*1e6
    let supply = i(vodd)
    let cur[2] = -mean(supply[kfrom, kto])*1e6
    let const.currents_ua = cur
  else
    if const.trial <= const.steps
      if errors > 0
        let const.early_fail = const.delta_now
      else
        let const.early_pass = const.delta_now
      end
    else
      if errors > 0
        let const.late_fail = const.delta_now
      else
        let const.late_pass = const.delta_now
      end
    end
  end

  let const.trial = const.trial + 1
  destroy all
end

* figures
setplot const
let mux4_errors = errors_main
let mux4_bits = bits_main
print mux4_errors
print mux4_bits
let even_delay_c0_ps = delays_ps[0]
let even_delay_c90_ps = delays_ps[1]
let even_delay_c180_ps = delays_ps[2]
let even_delay_c270_ps = delays_ps[3]
let odd_delay_c0_ps = delays_ps[4]
let odd_delay_c90_ps = delays_ps[5]
let odd_delay_c180_ps = delays_ps[6]
let odd_delay_c270_ps = delays_ps[7]
print even_delay_c0_ps
print even_delay_c90_ps
print even_delay_c180_ps
print even_delay_c270_ps
print odd_delay_c0_ps
print odd_delay_c90_ps
print odd_delay_c180_ps
print odd_delay_c270_ps

* Window k of q runs from the crossing after the rise of phase k to the crossing after
* the next phase, so its length is 125 ps plus the difference of the two delays.
let windows = vector(8)
let wnd = 0
while wnd < 8
  let first = 4*floor(wnd/4)
  let after = first + (wnd - first + 1) - 4*floor((wnd - first + 1)/4)
  let windows[wnd] = 125 + delays_ps[after] - delays_ps[wnd]
  let wnd = wnd + 1
end
let even_window_spread_ps = max(max(windows[0], windows[1]), max(windows[2], windows[3])) - min(min(windows[0], windows[1]), min(windows[2], windows[3]))
let odd_window_spread_ps = max(max(windows[4], windows[5]), max(windows[6], windows[7])) - min(min(windows[4], windows[5]), min(windows[6], windows[7]))
print even_window_spread_ps
print odd_window_spread_ps
let even_delay_pp_ps = spread_ps[0]
let odd_delay_pp_ps = spread_ps[1]
let even_rise_minus_fall_ps = risefall_ps[0]
let odd_rise_minus_fall_ps = risefall_ps[1]
print even_delay_pp_ps
print odd_delay_pp_ps
print even_rise_minus_fall_ps
print odd_rise_minus_fall_ps
let qbuf_current_ua = currents_ua[0]
let even_current_ua = currents_ua[1]
let odd_current_ua = currents_ua[2]
print qbuf_current_ua
print even_current_ua
print odd_current_ua

* lane window from the rise of c0 at the sources, passing side of each edge
let lane_change_earliest_ps = early_pass*1e12
let lane_change_latest_ps = late_pass*1e12
let lane_window_ps = (late_pass - early_pass)*1e12
print lane_change_earliest_ps
print lane_change_latest_ps
print lane_window_ps
echo "larix run complete"
.endc
.end
