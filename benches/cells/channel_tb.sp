Larix package channel testbench
.param wireload=1

* trace alone, 100 ohm differential source and load
Vtp tsp 0 dc 0 ac 0.5 pulse(0 0.5 20p 10p 10p 52.5p 10n)
Vtn tsn 0 dc 0 ac 0.5 180 pulse(0 -0.5 20p 10p 10p 52.5p 10n)
Rtp tsp tnp 50
Rtn tsn tnn 50
Xtrace tnp tnn tfp tfn 0 package_trace
Xtrx tfp tfn 0 receiver_input

* channel with pads
Vcp csp 0 dc 0 ac 0.5 pulse(0 0.5 20p 10p 10p 52.5p 10n)
Vcn csn 0 dc 0 ac 0.5 180 pulse(0 -0.5 20p 10p 10p 52.5p 10n)
Rcp csp cnp 50
Rcn csn cnn 50
Xchannel cnp cnn cfp cfn 0 package_channel
Xcrx cfp cfn 0 receiver_input

.control
set wr_singlescale
set wr_vecnames
ac lin 1000 10meg 20g
let trace_sdd21 = 2*(v(tfp)-v(tfn))
let channel_sdd21 = 2*(v(cfp)-v(cfn))
let trace_db = db(trace_sdd21)
let channel_db = db(channel_sdd21)
meas ac trace_loss find trace_db at=8e9
meas ac channel_loss find channel_db at=8e9
echo "sdd21_8ghz_db = $&trace_loss"
echo "sdd21_pads_8ghz_db = $&channel_loss"
wrdata trace_ac.txt trace_sdd21
wrdata channel_ac.txt channel_sdd21

tran 0.5p 1n 0 0.5p
let trace_pulse = v(tfp)-v(tfn)
let channel_pulse = v(cfp)-v(cfn)
meas tran channel_peak max channel_pulse
meas tran channel_peak_time max_at channel_pulse
let channel_peak_ps = channel_peak_time*1e12
echo "pulse_peak_v = $&channel_peak"
echo "pulse_peak_ps = $&channel_peak_ps"
wrdata trace_pulse.txt trace_pulse
wrdata channel_pulse.txt channel_pulse
rusage all
echo "larix run complete"
.endc
.end
