* StrongARM comparator for impedance calibration, with an SR latch on its outputs
.subckt strongarm inp inn clk outp outn vdd vss
.param fin_area=7.3e-16 fin_perimeter=5.4e-8

* The comparator evaluates while clk is high and resets while it is low. x falls when inp is
* above inn, which sets the SR latch, so outp is high and holds through the reset half.

* tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter} $ switch, keeps the tail under 50 mV while the pair integrates
Ninp p inp tail vss nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perimeter} pdej={400*fin_perimeter} $ 3 sigma offset 6.4 mV, 3.2 % of the 200 mV drop
Ninn q inn tail vss nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_perimeter} pdej={400*fin_perimeter} $ matched to Ninp

* latch
Nlatchnx x y p vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ 3 sigma here moves the trip 1.8 mV, so 2.5 mV for the pair
Nlatchny y x q vss nmos_lvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perimeter} pdej={256*fin_perimeter} $ matched to Nlatchnx
Nlatchpx x y vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ turns on late, 0.3 mV at the input for 3 sigma
Nlatchpy y x vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ matched to Nlatchpx

* precharge
Nchargex x clk vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ pulls x back to vdd well inside the low half
Nchargey y clk vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matched to Nchargex
Nchargep p clk vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ larger for the pair's 400-fin drain
Nchargeq q clk vdd vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ matched to Nchargep

* SR latch, two NAND gates
Nsetinp set x vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ small, equal loads on x and y
Nsetfbp set reset vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ small feedback gate
Nsetinn set x setmid vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ series pair, twice the pmos
Nsetfbn setmid reset vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ series pair, twice the pmos
Nresetinp reset y vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ small, equal loads on x and y
Nresetfbp reset set vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ small feedback gate
Nresetinn reset y resetmid vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ series pair, twice the pmos
Nresetfbn resetmid set vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ series pair, twice the pmos

* output inverters
Noutpp outp reset vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives the synchroniser's flop input
Noutpn outp reset vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives the synchroniser's flop input
Noutnp outn set vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ same load on set and reset
Noutnn outn set vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ same load on set and reset

* wire
Cwtail tail vss {0.15f*cfac*wireload}
Cwp p vss {0.15f*cfac*wireload}
Cwq q vss {0.15f*cfac*wireload}
Cwx x vss {0.15f*cfac*wireload}
Cwy y vss {0.15f*cfac*wireload}
Cwset set vss {0.15f*cfac*wireload}
Cwreset reset vss {0.15f*cfac*wireload}
Cwsetmid setmid vss {0.15f*cfac*wireload}
Cwresetmid resetmid vss {0.15f*cfac*wireload}
Cwoutp outp vss {0.15f*cfac*wireload}
Cwoutn outn vss {0.15f*cfac*wireload}
.ends strongarm
