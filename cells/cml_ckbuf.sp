* 8 GHz CML clock buffer for the retiming latches and both muxes
.subckt cml_ckbuf inp inn outp outn nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The shared resistor drops the clock common mode below the data common mode. The clock
* pairs under the data pairs then stay out of deep triode and steer their tails fully.
Rshift vdd top {20*rfac}
Rp top outp {180*rfac}
Rn top outn {180*rfac}

* input pair and tail
Nip outn inp source vss nmos_slvt l=20n nfin=200 asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter} $ steers the whole 2 mA, and 18 % more with the resistors low, with the bench clock's 0.25 V a side
Nin outp inn source vss nmos_slvt l=20n nfin=200 asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter} $ matches Nip
Ntail source nbias vss vss nmos_lvt l=20n nfin=210 asej={210*fin_area} adej={210*fin_area} psej={210*fin_perimeter} pdej={210*fin_perimeter} $ 2 mA at about 0.2 V of drain

* wire loads
Cwop outp vss {1f*cfac*wireload}
Cwon outn vss {1f*cfac*wireload}
Cwt top vss {0.15f*cfac*wireload}
Cws source vss {0.15f*cfac*wireload}
.ends
