* Larix driver, from the quarter-rate muxes' CMOS outputs to the pads
.subckt larix_driver e eb o ob le leb lo lob ckinp ckinn iref
+ term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 ffe_t0 ffe_t1 ffe_t2
+ fb1_b0 fb1_b1 fb1_b2 fb2_b0 fb2_b1 fb2_b2 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 mode padp padn
+ vdd_bias vdd_cmos2cml vdd_ckbuf vdd_latch vdd_mux2 vdd_dly vdd_sum vdd_gm vdd_fb vdd_shift vdd_out vdd_lsb
+ vss_bias vss_cmos2cml vss_ckbuf vss_latch vss_mux2 vss_dly vss_sum vss_gm vss_fb vss_shift vss_out vss_lsb
+ vss_dac params: wiring=1

* wiring=2 doubles every wire load of the driver and feedback cells, which stands in for
* extraction because no analog block is drawn

* bias
* iref is also the gate of the tap_dac sinks. Every resistor-loaded stage takes nswing, and
* the feedback cells and the boost amplifier of cscg take nbias and pbias.
Xbias iref nbias pbias nswing vdd_bias vss_bias bias

* CMOS to CML
Xtoe e eb ep en nswing vdd_cmos2cml vss_cmos2cml cmos2cml
Xtoo o ob op on nswing vdd_cmos2cml vss_cmos2cml cmos2cml

* 8 GHz clock
Xck ckinp ckinn ckp ckn nswing vdd_ckbuf vss_ckbuf cml_ckbuf

* Er is transparent on the low half and Or on the high half, so the main mux sends the
* even bit of each pair first. E' and O' follow them as master-slave pairs for the tap.
Xer ep en ckn ckp erp ern nswing vdd_latch vss_latch cml_latch
Xor op on ckp ckn orp orn nswing vdd_latch vss_latch cml_latch
Xe2 erp ern ckp ckn e2p e2n nswing vdd_latch vss_latch cml_latch
Xo2 orp orn ckn ckp o2p o2n nswing vdd_latch vss_latch cml_latch

* half-rate muxes, main d[n] and post d[n-1]
Xmain erp ern orp orn ckp ckn mainp mainn nswing vdd_mux2 vss_mux2 cml_mux2
Xpost o2p o2n e2p e2n ckp ckn postp postn nswing vdd_mux2 vss_mux2 cml_mux2

* LSB path of PAM4
* A copy of the path above with its own clock buffer, so that the MSB path keeps its loads and
* timing in both modes. In NRZ its tails are off and its CML outputs rest at vdd, but for the
* LSB cml_dly, whose outputs lsb_enable holds at ground.
Xlsben mode nswing nswing_lsb vdd_dlyl ltapp ltapn vdd_lsb vss_lsb lsb_enable
Xtoel le leb lep len nswing_lsb vdd_lsb vss_lsb cmos2cml
Xtool lo lob lop lon nswing_lsb vdd_lsb vss_lsb cmos2cml
Xckl ckinp ckinn lckp lckn nswing_lsb vdd_lsb vss_lsb cml_ckbuf
Xerl lep len lckn lckp lerp lern nswing_lsb vdd_lsb vss_lsb cml_latch
Xorl lop lon lckp lckn lorp lorn nswing_lsb vdd_lsb vss_lsb cml_latch
Xe2l lerp lern lckp lckn le2p le2n nswing_lsb vdd_lsb vss_lsb cml_latch
Xo2l lorp lorn lckn lckp lo2p lo2n nswing_lsb vdd_lsb vss_lsb cml_latch
Xmainl lerp lern lorp lorn lckp lckn lsbp lsbn nswing_lsb vdd_lsb vss_lsb cml_mux2
Xpostl lo2p lo2n le2p le2n lckp lckn lpostp lpostn nswing_lsb vdd_lsb vss_lsb cml_mux2
Xdlyl lpostp lpostn ltapp ltapn nswing_lsb vdd_dlyl vss_lsb cml_dly

* MSB and LSB summed ahead of the predriver
Xsum mainp mainn lsbp lsbn sump sumn trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 mode nswing vdd_sum vss_sum pam4_sum

* predriver with both IFVF loops
Xgm1 sump sumn g1p g1n nswing vdd_gm vss_gm gm_stage pair=48 tail=76 load=375 wiring={wiring}
Xgm2 g1p g1n g2p g2n nswing vdd_gm vss_gm gm_stage pair=160 tail=168 load=238 wiring={wiring}
Xgm3 g2p g2n g3p g3n nswing vdd_gm vss_gm gm_stage pair=240 tail=252 load=209 wiring={wiring}
Xfb1 g3p g3n g1p g1n fb1_b0 fb1_b1 fb1_b2 nbias vdd_fb vss_fb fb_gm dummy=14 wiring={wiring}
Xshift midp midn shiftp shiftn pbias vdd_shift vss_shift fb_shift wiring={wiring}
Xfb2 shiftp shiftn g2p g2n fb2_b0 fb2_b1 fb2_b2 nbias vdd_fb vss_fb fb_gm cdege=10f wiring={wiring}

* main driver, tap and termination
* The LSB leg takes the LSB post data, so in PAM4 the tap subtracts the whole previous symbol.
Xcscg g3p g3n midp midn padp padn mtail cgate nbias pbias vdd_out vss_out cscg wiring={wiring}
Xdly postp postn tapp tapn nswing vdd_dly vss_dly cml_dly
Xleg tapp tapn padp padn ftail vdd_out vss_out ffe_leg wiring={wiring}
Xlegl ltapp ltapn padp padn ltail vdd_out vss_out ffe_leg fins=160 wiring={wiring}
Xdac ffe_t0 ffe_t1 ffe_t2 mode mtail ftail ltail iref vdd_out vss_dac tap_dac wiring={wiring}
Xtermp padp term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 vdd_out term wiring={wiring}
Xtermn padn term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 vdd_out term wiring={wiring}
.ends larix_driver
