th23_1 beside sky130_fd_sc_hd__maj3_1: A and B switch together, C held low

* The corner's models and both extracted netlists are added by
* benches/compare.tcl. The edges, ramp and load are those of the overpower
* bench, so that th23_1's figures here equal its set_ab and reset_ab cases there.
.param ramp=150p
.param rise_at=4n
.param fall_at=7n
.csparam half={vdd/2}
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}

Vpwr vpwr 0 {vdd}
Vab ab 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)

Xth23_1 ab ab 0 0 0 vpwr vpwr th23_1_z th23_1
Cth23_1 th23_1_z 0 10f

Xmaj3_1 ab ab 0 0 0 vpwr vpwr maj3_1_x sky130_fd_sc_hd__maj3_1
Cmaj3_1 maj3_1_x 0 10f

.control
tran 1p 10n 0 5p
meas tran th23_1_rise trig v(ab) val=$&half td=$&rise_at rise=1 targ v(th23_1_z) val=$&half td=$&rise_at rise=1
meas tran th23_1_fall trig v(ab) val=$&half td=$&fall_at fall=1 targ v(th23_1_z) val=$&half td=$&fall_at fall=1
meas tran maj3_1_rise trig v(ab) val=$&half td=$&rise_at rise=1 targ v(maj3_1_x) val=$&half td=$&rise_at rise=1
meas tran maj3_1_fall trig v(ab) val=$&half td=$&fall_at fall=1 targ v(maj3_1_x) val=$&half td=$&fall_at fall=1
let th23_1_rise_ns = th23_1_rise*1e9
let th23_1_fall_ns = th23_1_fall*1e9
let maj3_1_rise_ns = maj3_1_rise*1e9
let maj3_1_fall_ns = maj3_1_fall*1e9
echo th23_1_rise_ns = $&th23_1_rise_ns
echo th23_1_fall_ns = $&th23_1_fall_ns
echo maj3_1_rise_ns = $&maj3_1_rise_ns
echo maj3_1_fall_ns = $&maj3_1_fall_ns
.endc

.end
