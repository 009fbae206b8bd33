* Larix driver, from the quarter-rate muxes' CMOS outputs to the pads
.subckt larix_driver e eb o ob le leb lo lob ckinp ckinn iref
+ term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 ffe_t0 ffe_t1 ffe_t2
+ fb1_b0 fb1_b1 fb1_b2 fb2_b0 fb2_b1 fb2_b2 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 mode padp padn
+ vdd_bias vdd_cmos2cml vdd_ckbuf vdd_latch vdd_mux2 vdd_dly vdd_gm vdd_fb vdd_shift vdd_out vdd_lsb
+ vss_bias vss_cmos2cml vss_ckbuf vss_latch vss_mux2 vss_dly vss_gm vss_fb vss_shift vss_out vss_lsb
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

* two segments of the predriver, each with both IFVF loops
* gm1, gm2 and the feedback cells are the same half-size copies in both segments, so that each
* net's R and C, its fixed wire load included, match between the two. Only gm3 and the stacks
* split 2:1, where the CS gates' own capacitance dominates. In NRZ the LSB gm1 takes the MSB
* main mux, and the MSB gm1 is its twin with the select tied high.
* gm3 must steer its whole tail at every corner, ss_low_r included, so it has twice the first
* cut's pair, near weak inversion where its gain holds at low R, and fb1 runs at 0.4 of the
* first cut's current. The output cell's level loop then pulls both gm3 outputs down to the
* level the CS pairs need.
Xgm1 mainp mainn lsbp lsbn g1p g1n vdd_gm nswing vdd_gm vss_gm gm_select pair=24 tail=38 load=750 wiring={wiring}
Xgm2 g1p g1n g2p g2n nswing vdd_gm vss_gm gm_stage pair=80 tail=84 load=476 wiring={wiring}
Xgm3 g2p g2n g3p g3n nswing vdd_gm vss_gm gm_stage pair=320 tail=168 load=283 wiring={wiring}
Xfb1 g3p g3n g1p g1n fb1_b0 fb1_b1 fb1_b2 nbias vdd_fb vss_fb fb_gm rdege=800 cdege=7f dummy=7 pair=40 unit0=1 unit1=2 unit2=4 dummy0=2 dummy1=4 dummy2=7 wiring={wiring}
Xshift midp midn shiftp shiftn pbias vdd_shift vss_shift fb_shift scale=0.5 wiring={wiring}
Xfb2 shiftp shiftn g2p g2n fb2_b0 fb2_b1 fb2_b2 nbias vdd_fb vss_fb fb_gm rdege=800 cdege=5f dummy=12 pair=40 unit0=3 unit1=5 unit2=10 dummy0=5 dummy1=9 dummy2=18 wiring={wiring}

Xgm1l lsbp lsbn mainp mainn lg1p lg1n mode nswing vdd_gm vss_gm gm_select pair=24 tail=38 load=750 wiring={wiring}
Xgm2l lg1p lg1n lg2p lg2n nswing vdd_gm vss_gm gm_stage pair=80 tail=84 load=476 wiring={wiring}
Xgm3l lg2p lg2n lg3p lg3n nswing vdd_gm vss_gm gm_stage pair=160 tail=84 load=565 wiring={wiring}
Xfb1l lg3p lg3n lg1p lg1n fb1_b0 fb1_b1 fb1_b2 nbias vdd_fb vss_fb fb_gm rdege=800 cdege=7f dummy=7 pair=40 unit0=1 unit1=2 unit2=4 dummy0=2 dummy1=4 dummy2=7 wiring={wiring}
Xshiftl lmidp lmidn lshiftp lshiftn pbias vdd_shift vss_shift fb_shift scale=0.5 wiring={wiring}
Xfb2l lshiftp lshiftn lg2p lg2n fb2_b0 fb2_b1 fb2_b2 nbias vdd_fb vss_fb fb_gm rdege=800 cdege=5f dummy=12 pair=40 unit0=3 unit1=5 unit2=10 dummy0=5 dummy1=9 dummy2=18 wiring={wiring}

* output stacks, tap and termination
* The LSB leg takes the LSB post data, so in PAM4 the tap subtracts the whole previous symbol.
Xcscg g3p g3n lg3p lg3n midp midn lmidp lmidn padp padn mtail ltail cgate lcgate nbias pbias vdd_out vss_out cscg wiring={wiring}
Xdly postp postn tapp tapn nswing vdd_dly vss_dly cml_dly
Xleg tapp tapn padp padn ftail vdd_out vss_out ffe_leg wiring={wiring}
Xlegl ltapp ltapn padp padn lftail vdd_out vss_out ffe_leg fins=133 wiring={wiring}
Xdac ffe_t0 ffe_t1 ffe_t2 mode mtail ltail ftail lftail iref vdd_out vss_dac tap_dac wiring={wiring}
Xtrim trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 ltail iref vss_dac lsb_trim wiring={wiring}
Xtermp padp term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 vdd_out term wiring={wiring}
Xtermn padn term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 vdd_out term wiring={wiring}
.ends larix_driver
