* Replica against one term side at the same 200 mV drop
.param wireload=1
.options rshunt=1e9

* supplies
Vdd vdd 0 {vdd}
Vddrep vddrep 0 {vdd}
Vddterm vddterm 0 {vdd}

* reference current
Iref vdd iref 100u
Rrefout vdd iref 1meg

* The term side is held at the replica's trip drop by a source, which reads its current.
Vout out 0 {vdd-0.2}

* register value, each pin its bit through the logic's 1 kohm, active low
Vcode code 0 0
Bc0 c0src 0 v={vdd}*(1-(floor(v(code)+0.5)-2*floor(v(code)/2+0.25)))
Bc1 c1src 0 v={vdd}*(1-(floor(v(code)/2+0.25)-2*floor(v(code)/4+0.125)))
Bc2 c2src 0 v={vdd}*(1-(floor(v(code)/4+0.125)-2*floor(v(code)/8+0.0625)))
Bc3 c3src 0 v={vdd}*(1-(floor(v(code)/8+0.0625)-2*floor(v(code)/16+0.03125)))
Bc4 c4src 0 v={vdd}*(1-(floor(v(code)/16+0.03125)-2*floor(v(code)/32+0.015625)))
Bc5 c5src 0 v={vdd}*(1-(floor(v(code)/32+0.015625)-2*floor(v(code)/64+0.0078125)))
Rc0 c0src c0 1k
Rc1 c1src c1 1k
Rc2 c2src c2 1k
Rc3 c3src c3 1k
Rc4 c4src c4 1k
Rc5 c5src c5 1k

Xreplica vrep c0 c1 c2 c3 c4 c5 iref vddrep 0 replica
Xterm out c0 c1 c2 c3 c4 c5 vddterm term

.nodeset v(iref)=0.5 v(vrep)=0.5 v(vdd)={vdd} v(vddrep)={vdd} v(vddterm)={vdd}

.control
dc vcode 0 63 1
let replica = 0.25*(v(vddrep) - v(vrep))/(-i(vddrep))
let term = 0.2/(-i(vddterm))
let error = 100*(replica/term - 1)
meas dc replica_0 find replica at=0
meas dc term_0 find term at=0
meas dc replica_27 find replica at=27
meas dc term_27 find term at=27
meas dc replica_63 find replica at=63
meas dc term_63 find term at=63
meas dc highest max error
meas dc lowest min error
echo "error_max_pct = $&highest"
echo "error_min_pct = $&lowest"
echo "larix run complete"
.endc
.end
