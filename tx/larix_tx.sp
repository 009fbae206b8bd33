* Larix transmitter lane, from the sixteen 2 Gb/s lanes to the pads
.subckt larix_tx l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 p0 p90 p180 p270 ckinp ckinn iref
+ term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 ffe_t0 ffe_t1 ffe_t2
+ fb1_b0 fb1_b1 fb1_b2 fb2_b0 fb2_b1 fb2_b2 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 mode padp padn
+ vdd_bias vdd_qbuf vdd_mux4 vdd_cmos2cml vdd_ckbuf vdd_latch vdd_mux2 vdd_dly vdd_gm vdd_fb
+ vdd_shift vdd_out vdd_lsb
+ vss_bias vss_qbuf vss_mux4 vss_cmos2cml vss_ckbuf vss_latch vss_mux2 vss_dly vss_gm vss_fb
+ vss_shift vss_out vss_lsb vss_dac params: wiring=1

* quarter-rate CMOS muxes
Xqbuf p0 p90 p180 p270 k0 k90 k180 k270 vdd_qbuf vss_qbuf qbuf
Xeven l0 l2 l4 l6 k0 k90 k180 k270 e eb vdd_mux4 vss_mux4 mux4
Xodd l1 l3 l5 l7 k0 k90 k180 k270 o ob vdd_mux4 vss_mux4 mux4

* LSB serializer of PAM4, with its own phase buffer
* Its lanes are held low in NRZ, so only its CMOS part toggles, on the phases alone.
Xqbufl p0 p90 p180 p270 lk0 lk90 lk180 lk270 vdd_lsb vss_lsb qbuf
Xevenl l8 l10 l12 l14 lk0 lk90 lk180 lk270 le leb vdd_lsb vss_lsb mux4
Xoddl l9 l11 l13 l15 lk0 lk90 lk180 lk270 lo lob vdd_lsb vss_lsb mux4

* CML serializer, driver, tap and termination
Xdriver e eb o ob le leb lo lob ckinp ckinn iref
+ term_c0 term_c1 term_c2 term_c3 term_c4 term_c5 ffe_t0 ffe_t1 ffe_t2
+ fb1_b0 fb1_b1 fb1_b2 fb2_b0 fb2_b1 fb2_b2 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 mode padp padn
+ vdd_bias vdd_cmos2cml vdd_ckbuf vdd_latch vdd_mux2 vdd_dly vdd_gm vdd_fb vdd_shift vdd_out vdd_lsb
+ vss_bias vss_cmos2cml vss_ckbuf vss_latch vss_mux2 vss_dly vss_gm vss_fb vss_shift vss_out vss_lsb
+ vss_dac larix_driver wiring={wiring}
.ends larix_tx
