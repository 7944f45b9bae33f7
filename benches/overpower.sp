overpower: set and reset against the keeper

* edge times
.param ramp=150p
.param first=1n
.param second=4n
.param third=7n
.csparam half={vdd/2}
.csparam second={second}
.csparam third={third}

Vpwr vpwr 0 {vdd}

* Each case has its own instance. Its early input moves first and settles from
* NULL, and its last input gives the measured edge.

* th22_1 set, A and B together
Vth22_1_set_ab_last th22_1_set_ab_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22_1_set_ab th22_1_set_ab_last th22_1_set_ab_last 0 0 vpwr vpwr th22_1_set_ab_z th22_1
Cth22_1_set_ab th22_1_set_ab_z 0 10f

* th22_1 set, A last
Vth22_1_set_a_early th22_1_set_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22_1_set_a_last th22_1_set_a_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22_1_set_a th22_1_set_a_last th22_1_set_a_early 0 0 vpwr vpwr th22_1_set_a_z th22_1
Cth22_1_set_a th22_1_set_a_z 0 10f

* th22_1 set, B last
Vth22_1_set_b_early th22_1_set_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22_1_set_b_last th22_1_set_b_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22_1_set_b th22_1_set_b_early th22_1_set_b_last 0 0 vpwr vpwr th22_1_set_b_z th22_1
Cth22_1_set_b th22_1_set_b_z 0 10f

* th22_1 reset, A and B together
Vth22_1_reset_ab_last th22_1_reset_ab_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22_1_reset_ab th22_1_reset_ab_last th22_1_reset_ab_last 0 0 vpwr vpwr th22_1_reset_ab_z th22_1
Cth22_1_reset_ab th22_1_reset_ab_z 0 10f

* th22_1 reset, A last
Vth22_1_reset_a_early th22_1_reset_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22_1_reset_a_last th22_1_reset_a_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22_1_reset_a th22_1_reset_a_last th22_1_reset_a_early 0 0 vpwr vpwr th22_1_reset_a_z th22_1
Cth22_1_reset_a th22_1_reset_a_z 0 10f

* th22_1 reset, B last
Vth22_1_reset_b_early th22_1_reset_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22_1_reset_b_last th22_1_reset_b_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22_1_reset_b th22_1_reset_b_early th22_1_reset_b_last 0 0 vpwr vpwr th22_1_reset_b_z th22_1
Cth22_1_reset_b th22_1_reset_b_z 0 10f

.control
tran 1p 10n 0 5p

* Measures search from the measured edge, so an output that switched early or
* never reached its held state gives no figure. Its conversion below then finds
* no vector, and ngspice reports the error.

* th22_1 set
meas tran th22_1_set_ab trig v(th22_1_set_ab_last) val=$&half td=$&second rise=1 targ v(th22_1_set_ab_z) val=$&half td=$&second rise=1
meas tran th22_1_set_a trig v(th22_1_set_a_last) val=$&half td=$&second rise=1 targ v(th22_1_set_a_z) val=$&half td=$&second rise=1
meas tran th22_1_set_b trig v(th22_1_set_b_last) val=$&half td=$&second rise=1 targ v(th22_1_set_b_z) val=$&half td=$&second rise=1

* th22_1 reset
meas tran th22_1_reset_ab trig v(th22_1_reset_ab_last) val=$&half td=$&third fall=1 targ v(th22_1_reset_ab_z) val=$&half td=$&third fall=1
meas tran th22_1_reset_a trig v(th22_1_reset_a_last) val=$&half td=$&third fall=1 targ v(th22_1_reset_a_z) val=$&half td=$&third fall=1
meas tran th22_1_reset_b trig v(th22_1_reset_b_last) val=$&half td=$&third fall=1 targ v(th22_1_reset_b_z) val=$&half td=$&third fall=1

* th22_1 figures in ns
let th22_1_set_ab_ns = th22_1_set_ab*1e9
let th22_1_set_a_ns = th22_1_set_a*1e9
let th22_1_set_b_ns = th22_1_set_b*1e9
let th22_1_reset_ab_ns = th22_1_reset_ab*1e9
let th22_1_reset_a_ns = th22_1_reset_a*1e9
let th22_1_reset_b_ns = th22_1_reset_b*1e9
echo th22_1_delay_ns = $&th22_1_set_ab_ns
echo th22_1_delay_ns = $&th22_1_set_a_ns
echo th22_1_delay_ns = $&th22_1_set_b_ns
echo th22_1_delay_ns = $&th22_1_reset_ab_ns
echo th22_1_delay_ns = $&th22_1_reset_a_ns
echo th22_1_delay_ns = $&th22_1_reset_b_ns
.endc

.end
