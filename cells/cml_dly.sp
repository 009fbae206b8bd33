* Two CML buffers that delay the post-cursor data and lower its common mode
.subckt cml_dly inp inn outp outn nbias vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* first buffer
Nin1 mid1n inp tail1 vss nmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ steers 0.4 mA fully on 0.25 V a side
Nin2 mid1p inn tail1 vss nmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ matches Nin1
Ntail1 tail1 nbias vss vss nmos_lvt l=20n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_perimeter} pdej={44*fin_perimeter} $ 0.4 mA at about 0.2 V of drain
Rshift1 vdd top1 {250*rfac}
Rload1p top1 mid1p {550*rfac}
Rload1n top1 mid1n {550*rfac}

* second buffer
Nout1 outn mid1p tail2 vss nmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ steers 0.6 mA from a 0.6 V high level
Nout2 outp mid1n tail2 vss nmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ matches Nout1
Ntail2 tail2 nbias vss vss nmos_lvt l=20n nfin=70 asej={70*fin_area} adej={70*fin_area} psej={70*fin_perimeter} pdej={70*fin_perimeter} $ 0.6 mA at about 0.15 V of drain
Rshift2 vdd top2 {300*rfac}
Rload2p top2 outp {370*rfac}
Rload2n top2 outn {370*rfac}

* wire loads
Cwt1 top1 vss {0.15f*cfac*wireload}
Cwm1p mid1p vss {0.15f*cfac*wireload}
Cwm1n mid1n vss {0.15f*cfac*wireload}
Cwl1 tail1 vss {0.15f*cfac*wireload}
Cwt2 top2 vss {0.15f*cfac*wireload}
Cwl2 tail2 vss {0.15f*cfac*wireload}
Cwop outp vss {0.15f*cfac*wireload}
Cwon outn vss {0.15f*cfac*wireload}
.ends
