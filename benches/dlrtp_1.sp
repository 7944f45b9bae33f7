drlatr_1 beside sky130_fd_sc_hd__dlrtp_1: a rail set from its data input and from ki

* The corner's models and both extracted netlists are added by
* benches/compare.tcl. The ramp and load are those of the overpower bench.
* Each drlatr_1 instance is reset to NULL until 1 ns and then sets its true
* rail, the false rail's data input held low and the other input high from
* the start; t_q and ko carry 10 fF each. dlrtp_1 is one rail of storage
* with reset, reset in the same way: its D with GATE high, and its GATE with
* D high, set Q.
.param ramp=150p
.param rise_at=4n
.csparam half={vdd/2}
.csparam rise_at={rise_at}

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}
Vedge edge 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd})
Vrelease release 0 PWL(0 0 1n 0 {1n+ramp} {vdd})

* ports RESET_B VGND VNB VPB VPWR f_d f_q ki ko t_d t_q
Xdata release 0 0 vpwr vpwr 0 data_fq high data_ko edge data_tq drlatr_1
Cdata_tq data_tq 0 10f
Cdata_ko data_ko 0 10f
Xack release 0 0 vpwr vpwr 0 ack_fq edge ack_ko high ack_tq drlatr_1
Cack_tq ack_tq 0 10f
Cack_ko ack_ko 0 10f

* ports D GATE RESET_B VGND VNB VPB VPWR Q
Xkit_d edge high release 0 0 vpwr vpwr kit_d_out sky130_fd_sc_hd__dlrtp_1
Ckit_d kit_d_out 0 10f
Xkit_gate high edge release 0 0 vpwr vpwr kit_gate_out sky130_fd_sc_hd__dlrtp_1
Ckit_gate kit_gate_out 0 10f

.control
tran 1p 8n 0 5p
meas tran t_d_t_q trig v(edge) val=$&half td=$&rise_at rise=1 targ v(data_tq) val=$&half td=$&rise_at rise=1
meas tran ki_t_q trig v(edge) val=$&half td=$&rise_at rise=1 targ v(ack_tq) val=$&half td=$&rise_at rise=1
meas tran t_q_ko trig v(data_tq) val=$&half td=$&rise_at rise=1 targ v(data_ko) val=$&half td=$&rise_at fall=1
meas tran kit_d_q trig v(edge) val=$&half td=$&rise_at rise=1 targ v(kit_d_out) val=$&half td=$&rise_at rise=1
meas tran kit_gate_q trig v(edge) val=$&half td=$&rise_at rise=1 targ v(kit_gate_out) val=$&half td=$&rise_at rise=1
let t_d_t_q_ns = t_d_t_q*1e9
let ki_t_q_ns = ki_t_q*1e9
let t_q_ko_ns = t_q_ko*1e9
let kit_d_q_ns = kit_d_q*1e9
let kit_gate_q_ns = kit_gate_q*1e9
echo t_d_t_q_ns = $&t_d_t_q_ns
echo ki_t_q_ns = $&ki_t_q_ns
echo t_q_ko_ns = $&t_q_ko_ns
echo kit_d_q_ns = $&kit_d_q_ns
echo kit_gate_q_ns = $&kit_gate_q_ns
.endc

.end
