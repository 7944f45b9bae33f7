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

* th22_2 is judged at 20 fF, the load of a cell of drive 2

* th22_2 set, A and B together
Vth22_2_set_ab_last th22_2_set_ab_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22_2_set_ab th22_2_set_ab_last th22_2_set_ab_last 0 0 vpwr vpwr th22_2_set_ab_z th22_2
Cth22_2_set_ab th22_2_set_ab_z 0 20f

* th22_2 set, A last
Vth22_2_set_a_early th22_2_set_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22_2_set_a_last th22_2_set_a_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22_2_set_a th22_2_set_a_last th22_2_set_a_early 0 0 vpwr vpwr th22_2_set_a_z th22_2
Cth22_2_set_a th22_2_set_a_z 0 20f

* th22_2 set, B last
Vth22_2_set_b_early th22_2_set_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22_2_set_b_last th22_2_set_b_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22_2_set_b th22_2_set_b_early th22_2_set_b_last 0 0 vpwr vpwr th22_2_set_b_z th22_2
Cth22_2_set_b th22_2_set_b_z 0 20f

* th22_2 reset, A and B together
Vth22_2_reset_ab_last th22_2_reset_ab_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22_2_reset_ab th22_2_reset_ab_last th22_2_reset_ab_last 0 0 vpwr vpwr th22_2_reset_ab_z th22_2
Cth22_2_reset_ab th22_2_reset_ab_z 0 20f

* th22_2 reset, A last
Vth22_2_reset_a_early th22_2_reset_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22_2_reset_a_last th22_2_reset_a_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22_2_reset_a th22_2_reset_a_last th22_2_reset_a_early 0 0 vpwr vpwr th22_2_reset_a_z th22_2
Cth22_2_reset_a th22_2_reset_a_z 0 20f

* th22_2 reset, B last
Vth22_2_reset_b_early th22_2_reset_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22_2_reset_b_last th22_2_reset_b_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22_2_reset_b th22_2_reset_b_early th22_2_reset_b_last 0 0 vpwr vpwr th22_2_reset_b_z th22_2
Cth22_2_reset_b th22_2_reset_b_z 0 20f

* th22r0_1: RESET_B is held high in the set and reset cases
Vth22r0_1_rb_high th22r0_1_rb_high 0 {vdd}

* th22r0_1 set, A and B together
Vth22r0_1_set_ab_last th22r0_1_set_ab_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r0_1_set_ab th22r0_1_set_ab_last th22r0_1_set_ab_last th22r0_1_rb_high 0 0 vpwr vpwr th22r0_1_set_ab_z th22r0_1
Cth22r0_1_set_ab th22r0_1_set_ab_z 0 10f

* th22r0_1 set, A last
Vth22r0_1_set_a_early th22r0_1_set_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22r0_1_set_a_last th22r0_1_set_a_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r0_1_set_a th22r0_1_set_a_last th22r0_1_set_a_early th22r0_1_rb_high 0 0 vpwr vpwr th22r0_1_set_a_z th22r0_1
Cth22r0_1_set_a th22r0_1_set_a_z 0 10f

* th22r0_1 set, B last
Vth22r0_1_set_b_early th22r0_1_set_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22r0_1_set_b_last th22r0_1_set_b_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r0_1_set_b th22r0_1_set_b_early th22r0_1_set_b_last th22r0_1_rb_high 0 0 vpwr vpwr th22r0_1_set_b_z th22r0_1
Cth22r0_1_set_b th22r0_1_set_b_z 0 10f

* th22r0_1 reset, A and B together
Vth22r0_1_reset_ab_last th22r0_1_reset_ab_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22r0_1_reset_ab th22r0_1_reset_ab_last th22r0_1_reset_ab_last th22r0_1_rb_high 0 0 vpwr vpwr th22r0_1_reset_ab_z th22r0_1
Cth22r0_1_reset_ab th22r0_1_reset_ab_z 0 10f

* th22r0_1 reset, A last
Vth22r0_1_reset_a_early th22r0_1_reset_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22r0_1_reset_a_last th22r0_1_reset_a_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22r0_1_reset_a th22r0_1_reset_a_last th22r0_1_reset_a_early th22r0_1_rb_high 0 0 vpwr vpwr th22r0_1_reset_a_z th22r0_1
Cth22r0_1_reset_a th22r0_1_reset_a_z 0 10f

* th22r0_1 reset, B last
Vth22r0_1_reset_b_early th22r0_1_reset_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22r0_1_reset_b_last th22r0_1_reset_b_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22r0_1_reset_b th22r0_1_reset_b_early th22r0_1_reset_b_last th22r0_1_rb_high 0 0 vpwr vpwr th22r0_1_reset_b_z th22r0_1
Cth22r0_1_reset_b th22r0_1_reset_b_z 0 10f

* th22r1_1: SET_B is held high in the set and reset cases
Vth22r1_1_sb_high th22r1_1_sb_high 0 {vdd}

* th22r1_1 set, A and B together
Vth22r1_1_set_ab_last th22r1_1_set_ab_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r1_1_set_ab th22r1_1_set_ab_last th22r1_1_set_ab_last th22r1_1_sb_high 0 0 vpwr vpwr th22r1_1_set_ab_z th22r1_1
Cth22r1_1_set_ab th22r1_1_set_ab_z 0 10f

* th22r1_1 set, A last
Vth22r1_1_set_a_early th22r1_1_set_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22r1_1_set_a_last th22r1_1_set_a_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r1_1_set_a th22r1_1_set_a_last th22r1_1_set_a_early th22r1_1_sb_high 0 0 vpwr vpwr th22r1_1_set_a_z th22r1_1
Cth22r1_1_set_a th22r1_1_set_a_z 0 10f

* th22r1_1 set, B last
Vth22r1_1_set_b_early th22r1_1_set_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22r1_1_set_b_last th22r1_1_set_b_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r1_1_set_b th22r1_1_set_b_early th22r1_1_set_b_last th22r1_1_sb_high 0 0 vpwr vpwr th22r1_1_set_b_z th22r1_1
Cth22r1_1_set_b th22r1_1_set_b_z 0 10f

* th22r1_1 reset, A and B together
Vth22r1_1_reset_ab_last th22r1_1_reset_ab_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22r1_1_reset_ab th22r1_1_reset_ab_last th22r1_1_reset_ab_last th22r1_1_sb_high 0 0 vpwr vpwr th22r1_1_reset_ab_z th22r1_1
Cth22r1_1_reset_ab th22r1_1_reset_ab_z 0 10f

* th22r1_1 reset, A last
Vth22r1_1_reset_a_early th22r1_1_reset_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22r1_1_reset_a_last th22r1_1_reset_a_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22r1_1_reset_a th22r1_1_reset_a_last th22r1_1_reset_a_early th22r1_1_sb_high 0 0 vpwr vpwr th22r1_1_reset_a_z th22r1_1
Cth22r1_1_reset_a th22r1_1_reset_a_z 0 10f

* th22r1_1 reset, B last
Vth22r1_1_reset_b_early th22r1_1_reset_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth22r1_1_reset_b_last th22r1_1_reset_b_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth22r1_1_reset_b th22r1_1_reset_b_early th22r1_1_reset_b_last th22r1_1_sb_high 0 0 vpwr vpwr th22r1_1_reset_b_z th22r1_1
Cth22r1_1_reset_b th22r1_1_reset_b_z 0 10f

* th22r0_1 reset pin: RESET_B falls while A and B hold Z at 1, so MNR must cut
* the conducting set stack
Vth22r0_1_pin_ab th22r0_1_pin_ab 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22r0_1_pin_last th22r0_1_pin_last 0 PWL(0 {vdd} {second} {vdd} {second+ramp} 0)
Xth22r0_1_pin th22r0_1_pin_ab th22r0_1_pin_ab th22r0_1_pin_last 0 0 vpwr vpwr th22r0_1_pin_z th22r0_1
Cth22r0_1_pin th22r0_1_pin_z 0 10f

* th22r0_1 release: RESET_B rises while A and B are high, which sets Z through MNR
Vth22r0_1_release_ab th22r0_1_release_ab 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth22r0_1_release_last th22r0_1_release_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r0_1_release th22r0_1_release_ab th22r0_1_release_ab th22r0_1_release_last 0 0 vpwr vpwr th22r0_1_release_z th22r0_1
Cth22r0_1_release th22r0_1_release_z 0 10f

* th22r1_1 set pin: SET_B falls while A and B are low, so MPS must cut the
* conducting NULL-going stack
Vth22r1_1_pin_last th22r1_1_pin_last 0 PWL(0 {vdd} {second} {vdd} {second+ramp} 0)
Xth22r1_1_pin 0 0 th22r1_1_pin_last 0 0 vpwr vpwr th22r1_1_pin_z th22r1_1
Cth22r1_1_pin th22r1_1_pin_z 0 10f

* th22r1_1 release: SET_B rises while A and B are low, which resets Z through MPS
Vth22r1_1_release_last th22r1_1_release_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth22r1_1_release 0 0 th22r1_1_release_last 0 0 vpwr vpwr th22r1_1_release_z th22r1_1
Cth22r1_1_release th22r1_1_release_z 0 10f

* th23_1: an input shown as 0 is held low

* th23_1 set, A and B together, C low
Vth23_1_set_ab_last th23_1_set_ab_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth23_1_set_ab th23_1_set_ab_last th23_1_set_ab_last 0 0 0 vpwr vpwr th23_1_set_ab_z th23_1
Cth23_1_set_ab th23_1_set_ab_z 0 10f

* th23_1 set, B and C together, A low
Vth23_1_set_bc_last th23_1_set_bc_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth23_1_set_bc 0 th23_1_set_bc_last th23_1_set_bc_last 0 0 vpwr vpwr th23_1_set_bc_z th23_1
Cth23_1_set_bc th23_1_set_bc_z 0 10f

* th23_1 set, C and A together, B low
Vth23_1_set_ca_last th23_1_set_ca_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth23_1_set_ca th23_1_set_ca_last 0 th23_1_set_ca_last 0 0 vpwr vpwr th23_1_set_ca_z th23_1
Cth23_1_set_ca th23_1_set_ca_z 0 10f

* th23_1 set, A last after B, C low
Vth23_1_set_a_early th23_1_set_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth23_1_set_a_last th23_1_set_a_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth23_1_set_a th23_1_set_a_last th23_1_set_a_early 0 0 0 vpwr vpwr th23_1_set_a_z th23_1
Cth23_1_set_a th23_1_set_a_z 0 10f

* th23_1 set, B last after C, A low
Vth23_1_set_b_early th23_1_set_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth23_1_set_b_last th23_1_set_b_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth23_1_set_b 0 th23_1_set_b_last th23_1_set_b_early 0 0 vpwr vpwr th23_1_set_b_z th23_1
Cth23_1_set_b th23_1_set_b_z 0 10f

* th23_1 set, C last after A, B low
Vth23_1_set_c_early th23_1_set_c_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth23_1_set_c_last th23_1_set_c_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth23_1_set_c th23_1_set_c_early 0 th23_1_set_c_last 0 0 vpwr vpwr th23_1_set_c_z th23_1
Cth23_1_set_c th23_1_set_c_z 0 10f

* th23_1 reset, A and B together, C low
Vth23_1_reset_ab_last th23_1_reset_ab_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth23_1_reset_ab th23_1_reset_ab_last th23_1_reset_ab_last 0 0 0 vpwr vpwr th23_1_reset_ab_z th23_1
Cth23_1_reset_ab th23_1_reset_ab_z 0 10f

* th23_1 reset, A, B and C together
Vth23_1_reset_abc_last th23_1_reset_abc_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth23_1_reset_abc th23_1_reset_abc_last th23_1_reset_abc_last th23_1_reset_abc_last 0 0 vpwr vpwr th23_1_reset_abc_z th23_1
Cth23_1_reset_abc th23_1_reset_abc_z 0 10f

* th23_1 reset, A last
Vth23_1_reset_a_early th23_1_reset_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth23_1_reset_a_last th23_1_reset_a_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth23_1_reset_a th23_1_reset_a_last th23_1_reset_a_early th23_1_reset_a_early 0 0 vpwr vpwr th23_1_reset_a_z th23_1
Cth23_1_reset_a th23_1_reset_a_z 0 10f

* th23_1 reset, B last
Vth23_1_reset_b_early th23_1_reset_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth23_1_reset_b_last th23_1_reset_b_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth23_1_reset_b th23_1_reset_b_early th23_1_reset_b_last th23_1_reset_b_early 0 0 vpwr vpwr th23_1_reset_b_z th23_1
Cth23_1_reset_b th23_1_reset_b_z 0 10f

* th23_1 reset, C last
Vth23_1_reset_c_early th23_1_reset_c_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth23_1_reset_c_last th23_1_reset_c_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth23_1_reset_c th23_1_reset_c_early th23_1_reset_c_early th23_1_reset_c_last 0 0 vpwr vpwr th23_1_reset_c_z th23_1
Cth23_1_reset_c th23_1_reset_c_z 0 10f


* th33_1: the early inputs rise, or fall, together and settle before the last

* th33_1 set, A, B and C together
Vth33_1_set_abc_last th33_1_set_abc_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth33_1_set_abc th33_1_set_abc_last th33_1_set_abc_last th33_1_set_abc_last 0 0 vpwr vpwr th33_1_set_abc_z th33_1
Cth33_1_set_abc th33_1_set_abc_z 0 10f

* th33_1 set, A last
Vth33_1_set_a_early th33_1_set_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth33_1_set_a_last th33_1_set_a_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth33_1_set_a th33_1_set_a_last th33_1_set_a_early th33_1_set_a_early 0 0 vpwr vpwr th33_1_set_a_z th33_1
Cth33_1_set_a th33_1_set_a_z 0 10f

* th33_1 set, B last
Vth33_1_set_b_early th33_1_set_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth33_1_set_b_last th33_1_set_b_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth33_1_set_b th33_1_set_b_early th33_1_set_b_last th33_1_set_b_early 0 0 vpwr vpwr th33_1_set_b_z th33_1
Cth33_1_set_b th33_1_set_b_z 0 10f

* th33_1 set, C last
Vth33_1_set_c_early th33_1_set_c_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth33_1_set_c_last th33_1_set_c_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth33_1_set_c th33_1_set_c_early th33_1_set_c_early th33_1_set_c_last 0 0 vpwr vpwr th33_1_set_c_z th33_1
Cth33_1_set_c th33_1_set_c_z 0 10f

* th33_1 reset, A, B and C together
Vth33_1_reset_abc_last th33_1_reset_abc_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth33_1_reset_abc th33_1_reset_abc_last th33_1_reset_abc_last th33_1_reset_abc_last 0 0 vpwr vpwr th33_1_reset_abc_z th33_1
Cth33_1_reset_abc th33_1_reset_abc_z 0 10f

* th33_1 reset, A last
Vth33_1_reset_a_early th33_1_reset_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth33_1_reset_a_last th33_1_reset_a_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth33_1_reset_a th33_1_reset_a_last th33_1_reset_a_early th33_1_reset_a_early 0 0 vpwr vpwr th33_1_reset_a_z th33_1
Cth33_1_reset_a th33_1_reset_a_z 0 10f

* th33_1 reset, B last
Vth33_1_reset_b_early th33_1_reset_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth33_1_reset_b_last th33_1_reset_b_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth33_1_reset_b th33_1_reset_b_early th33_1_reset_b_last th33_1_reset_b_early 0 0 vpwr vpwr th33_1_reset_b_z th33_1
Cth33_1_reset_b th33_1_reset_b_z 0 10f

* th33_1 reset, C last
Vth33_1_reset_c_early th33_1_reset_c_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth33_1_reset_c_last th33_1_reset_c_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth33_1_reset_c th33_1_reset_c_early th33_1_reset_c_early th33_1_reset_c_last 0 0 vpwr vpwr th33_1_reset_c_z th33_1
Cth33_1_reset_c th33_1_reset_c_z 0 10f

* th24_1: an input shown as low is held low; in a reset the early inputs fall
* together and settle before the last

* th24_1 set, A and B together, C and D low
Vth24_1_set_ab_last th24_1_set_ab_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_ab th24_1_set_ab_last th24_1_set_ab_last 0 0 0 0 vpwr vpwr th24_1_set_ab_z th24_1
Cth24_1_set_ab th24_1_set_ab_z 0 10f

* th24_1 set, A and C together, B and D low
Vth24_1_set_ac_last th24_1_set_ac_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_ac th24_1_set_ac_last 0 th24_1_set_ac_last 0 0 0 vpwr vpwr th24_1_set_ac_z th24_1
Cth24_1_set_ac th24_1_set_ac_z 0 10f

* th24_1 set, A and D together, B and C low
Vth24_1_set_ad_last th24_1_set_ad_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_ad th24_1_set_ad_last 0 0 th24_1_set_ad_last 0 0 vpwr vpwr th24_1_set_ad_z th24_1
Cth24_1_set_ad th24_1_set_ad_z 0 10f

* th24_1 set, B and C together, A and D low
Vth24_1_set_bc_last th24_1_set_bc_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_bc 0 th24_1_set_bc_last th24_1_set_bc_last 0 0 0 vpwr vpwr th24_1_set_bc_z th24_1
Cth24_1_set_bc th24_1_set_bc_z 0 10f

* th24_1 set, B and D together, A and C low
Vth24_1_set_bd_last th24_1_set_bd_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_bd 0 th24_1_set_bd_last 0 th24_1_set_bd_last 0 0 vpwr vpwr th24_1_set_bd_z th24_1
Cth24_1_set_bd th24_1_set_bd_z 0 10f

* th24_1 set, C and D together, A and B low
Vth24_1_set_cd_last th24_1_set_cd_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_cd 0 0 th24_1_set_cd_last th24_1_set_cd_last 0 0 vpwr vpwr th24_1_set_cd_z th24_1
Cth24_1_set_cd th24_1_set_cd_z 0 10f

* th24_1 set, A last after B, C and D low
Vth24_1_set_a_early th24_1_set_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth24_1_set_a_last th24_1_set_a_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_a th24_1_set_a_last th24_1_set_a_early 0 0 0 0 vpwr vpwr th24_1_set_a_z th24_1
Cth24_1_set_a th24_1_set_a_z 0 10f

* th24_1 set, B last after C, A and D low
Vth24_1_set_b_early th24_1_set_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth24_1_set_b_last th24_1_set_b_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_b 0 th24_1_set_b_last th24_1_set_b_early 0 0 0 vpwr vpwr th24_1_set_b_z th24_1
Cth24_1_set_b th24_1_set_b_z 0 10f

* th24_1 set, C last after D, A and B low
Vth24_1_set_c_early th24_1_set_c_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth24_1_set_c_last th24_1_set_c_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_c 0 0 th24_1_set_c_last th24_1_set_c_early 0 0 vpwr vpwr th24_1_set_c_z th24_1
Cth24_1_set_c th24_1_set_c_z 0 10f

* th24_1 set, D last after A, B and C low
Vth24_1_set_d_early th24_1_set_d_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vth24_1_set_d_last th24_1_set_d_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xth24_1_set_d th24_1_set_d_early 0 0 th24_1_set_d_last 0 0 vpwr vpwr th24_1_set_d_z th24_1
Cth24_1_set_d th24_1_set_d_z 0 10f

* th24_1 reset, A, B, C and D together
Vth24_1_reset_abcd_last th24_1_reset_abcd_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth24_1_reset_abcd th24_1_reset_abcd_last th24_1_reset_abcd_last th24_1_reset_abcd_last th24_1_reset_abcd_last 0 0 vpwr vpwr th24_1_reset_abcd_z th24_1
Cth24_1_reset_abcd th24_1_reset_abcd_z 0 10f

* th24_1 reset, A last
Vth24_1_reset_a_early th24_1_reset_a_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth24_1_reset_a_last th24_1_reset_a_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth24_1_reset_a th24_1_reset_a_last th24_1_reset_a_early th24_1_reset_a_early th24_1_reset_a_early 0 0 vpwr vpwr th24_1_reset_a_z th24_1
Cth24_1_reset_a th24_1_reset_a_z 0 10f

* th24_1 reset, B last
Vth24_1_reset_b_early th24_1_reset_b_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth24_1_reset_b_last th24_1_reset_b_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth24_1_reset_b th24_1_reset_b_early th24_1_reset_b_last th24_1_reset_b_early th24_1_reset_b_early 0 0 vpwr vpwr th24_1_reset_b_z th24_1
Cth24_1_reset_b th24_1_reset_b_z 0 10f

* th24_1 reset, C last
Vth24_1_reset_c_early th24_1_reset_c_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth24_1_reset_c_last th24_1_reset_c_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth24_1_reset_c th24_1_reset_c_early th24_1_reset_c_early th24_1_reset_c_last th24_1_reset_c_early 0 0 vpwr vpwr th24_1_reset_c_z th24_1
Cth24_1_reset_c th24_1_reset_c_z 0 10f

* th24_1 reset, D last
Vth24_1_reset_d_early th24_1_reset_d_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vth24_1_reset_d_last th24_1_reset_d_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xth24_1_reset_d th24_1_reset_d_early th24_1_reset_d_early th24_1_reset_d_early th24_1_reset_d_last 0 0 vpwr vpwr th24_1_reset_d_z th24_1
Cth24_1_reset_d th24_1_reset_d_z 0 10f

* drlatr_1: each rail, with the other rail's data input held low. Port order
* RESET_B VGND VNB VPB VPWR f_d f_q ki ko t_d t_q; only the measured rail's
* output is loaded. RESET_B is held high but in the reset pin and release cases.
Vdrlatr_1_rb_high drlatr_1_rb_high 0 {vdd}

* drlatr_1 t rail set, t_d and ki together
Vdrlatr_1_t_set_dk_last drlatr_1_t_set_dk_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_t_set_dk drlatr_1_rb_high 0 0 vpwr vpwr 0 drlatr_1_t_set_dk_fq drlatr_1_t_set_dk_last drlatr_1_t_set_dk_ko drlatr_1_t_set_dk_last drlatr_1_t_set_dk_q drlatr_1
Cdrlatr_1_t_set_dk drlatr_1_t_set_dk_q 0 10f

* drlatr_1 t rail set, t_d last
Vdrlatr_1_t_set_d_early drlatr_1_t_set_d_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_t_set_d_last drlatr_1_t_set_d_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_t_set_d drlatr_1_rb_high 0 0 vpwr vpwr 0 drlatr_1_t_set_d_fq drlatr_1_t_set_d_early drlatr_1_t_set_d_ko drlatr_1_t_set_d_last drlatr_1_t_set_d_q drlatr_1
Cdrlatr_1_t_set_d drlatr_1_t_set_d_q 0 10f

* drlatr_1 t rail set, ki last
Vdrlatr_1_t_set_k_early drlatr_1_t_set_k_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_t_set_k_last drlatr_1_t_set_k_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_t_set_k drlatr_1_rb_high 0 0 vpwr vpwr 0 drlatr_1_t_set_k_fq drlatr_1_t_set_k_last drlatr_1_t_set_k_ko drlatr_1_t_set_k_early drlatr_1_t_set_k_q drlatr_1
Cdrlatr_1_t_set_k drlatr_1_t_set_k_q 0 10f

* drlatr_1 t rail reset, t_d and ki together
Vdrlatr_1_t_reset_dk_last drlatr_1_t_reset_dk_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xdrlatr_1_t_reset_dk drlatr_1_rb_high 0 0 vpwr vpwr 0 drlatr_1_t_reset_dk_fq drlatr_1_t_reset_dk_last drlatr_1_t_reset_dk_ko drlatr_1_t_reset_dk_last drlatr_1_t_reset_dk_q drlatr_1
Cdrlatr_1_t_reset_dk drlatr_1_t_reset_dk_q 0 10f

* drlatr_1 t rail reset, t_d last
Vdrlatr_1_t_reset_d_early drlatr_1_t_reset_d_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vdrlatr_1_t_reset_d_last drlatr_1_t_reset_d_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xdrlatr_1_t_reset_d drlatr_1_rb_high 0 0 vpwr vpwr 0 drlatr_1_t_reset_d_fq drlatr_1_t_reset_d_early drlatr_1_t_reset_d_ko drlatr_1_t_reset_d_last drlatr_1_t_reset_d_q drlatr_1
Cdrlatr_1_t_reset_d drlatr_1_t_reset_d_q 0 10f

* drlatr_1 t rail reset, ki last
Vdrlatr_1_t_reset_k_early drlatr_1_t_reset_k_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vdrlatr_1_t_reset_k_last drlatr_1_t_reset_k_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xdrlatr_1_t_reset_k drlatr_1_rb_high 0 0 vpwr vpwr 0 drlatr_1_t_reset_k_fq drlatr_1_t_reset_k_last drlatr_1_t_reset_k_ko drlatr_1_t_reset_k_early drlatr_1_t_reset_k_q drlatr_1
Cdrlatr_1_t_reset_k drlatr_1_t_reset_k_q 0 10f

* drlatr_1 t rail pin: RESET_B falls while t_d and ki hold t_q at 1
Vdrlatr_1_t_pin_dk drlatr_1_t_pin_dk 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_t_pin_last drlatr_1_t_pin_last 0 PWL(0 {vdd} {second} {vdd} {second+ramp} 0)
Xdrlatr_1_t_pin drlatr_1_t_pin_last 0 0 vpwr vpwr 0 drlatr_1_t_pin_fq drlatr_1_t_pin_dk drlatr_1_t_pin_ko drlatr_1_t_pin_dk drlatr_1_t_pin_q drlatr_1
Cdrlatr_1_t_pin drlatr_1_t_pin_q 0 10f

* drlatr_1 t rail release: RESET_B rises while t_d and ki are high
Vdrlatr_1_t_release_dk drlatr_1_t_release_dk 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_t_release_last drlatr_1_t_release_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_t_release drlatr_1_t_release_last 0 0 vpwr vpwr 0 drlatr_1_t_release_fq drlatr_1_t_release_dk drlatr_1_t_release_ko drlatr_1_t_release_dk drlatr_1_t_release_q drlatr_1
Cdrlatr_1_t_release drlatr_1_t_release_q 0 10f

* drlatr_1 f rail set, f_d and ki together
Vdrlatr_1_f_set_dk_last drlatr_1_f_set_dk_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_f_set_dk drlatr_1_rb_high 0 0 vpwr vpwr drlatr_1_f_set_dk_last drlatr_1_f_set_dk_q drlatr_1_f_set_dk_last drlatr_1_f_set_dk_ko 0 drlatr_1_f_set_dk_tq drlatr_1
Cdrlatr_1_f_set_dk drlatr_1_f_set_dk_q 0 10f

* drlatr_1 f rail set, f_d last
Vdrlatr_1_f_set_d_early drlatr_1_f_set_d_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_f_set_d_last drlatr_1_f_set_d_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_f_set_d drlatr_1_rb_high 0 0 vpwr vpwr drlatr_1_f_set_d_last drlatr_1_f_set_d_q drlatr_1_f_set_d_early drlatr_1_f_set_d_ko 0 drlatr_1_f_set_d_tq drlatr_1
Cdrlatr_1_f_set_d drlatr_1_f_set_d_q 0 10f

* drlatr_1 f rail set, ki last
Vdrlatr_1_f_set_k_early drlatr_1_f_set_k_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_f_set_k_last drlatr_1_f_set_k_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_f_set_k drlatr_1_rb_high 0 0 vpwr vpwr drlatr_1_f_set_k_early drlatr_1_f_set_k_q drlatr_1_f_set_k_last drlatr_1_f_set_k_ko 0 drlatr_1_f_set_k_tq drlatr_1
Cdrlatr_1_f_set_k drlatr_1_f_set_k_q 0 10f

* drlatr_1 f rail reset, f_d and ki together
Vdrlatr_1_f_reset_dk_last drlatr_1_f_reset_dk_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xdrlatr_1_f_reset_dk drlatr_1_rb_high 0 0 vpwr vpwr drlatr_1_f_reset_dk_last drlatr_1_f_reset_dk_q drlatr_1_f_reset_dk_last drlatr_1_f_reset_dk_ko 0 drlatr_1_f_reset_dk_tq drlatr_1
Cdrlatr_1_f_reset_dk drlatr_1_f_reset_dk_q 0 10f

* drlatr_1 f rail reset, f_d last
Vdrlatr_1_f_reset_d_early drlatr_1_f_reset_d_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vdrlatr_1_f_reset_d_last drlatr_1_f_reset_d_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xdrlatr_1_f_reset_d drlatr_1_rb_high 0 0 vpwr vpwr drlatr_1_f_reset_d_last drlatr_1_f_reset_d_q drlatr_1_f_reset_d_early drlatr_1_f_reset_d_ko 0 drlatr_1_f_reset_d_tq drlatr_1
Cdrlatr_1_f_reset_d drlatr_1_f_reset_d_q 0 10f

* drlatr_1 f rail reset, ki last
Vdrlatr_1_f_reset_k_early drlatr_1_f_reset_k_early 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
Vdrlatr_1_f_reset_k_last drlatr_1_f_reset_k_last 0 PWL(0 0 {first} 0 {first+ramp} {vdd} {third} {vdd} {third+ramp} 0)
Xdrlatr_1_f_reset_k drlatr_1_rb_high 0 0 vpwr vpwr drlatr_1_f_reset_k_early drlatr_1_f_reset_k_q drlatr_1_f_reset_k_last drlatr_1_f_reset_k_ko 0 drlatr_1_f_reset_k_tq drlatr_1
Cdrlatr_1_f_reset_k drlatr_1_f_reset_k_q 0 10f

* drlatr_1 f rail pin: RESET_B falls while f_d and ki hold f_q at 1
Vdrlatr_1_f_pin_dk drlatr_1_f_pin_dk 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_f_pin_last drlatr_1_f_pin_last 0 PWL(0 {vdd} {second} {vdd} {second+ramp} 0)
Xdrlatr_1_f_pin drlatr_1_f_pin_last 0 0 vpwr vpwr drlatr_1_f_pin_dk drlatr_1_f_pin_q drlatr_1_f_pin_dk drlatr_1_f_pin_ko 0 drlatr_1_f_pin_tq drlatr_1
Cdrlatr_1_f_pin drlatr_1_f_pin_q 0 10f

* drlatr_1 f rail release: RESET_B rises while f_d and ki are high
Vdrlatr_1_f_release_dk drlatr_1_f_release_dk 0 PWL(0 0 {first} 0 {first+ramp} {vdd})
Vdrlatr_1_f_release_last drlatr_1_f_release_last 0 PWL(0 0 {second} 0 {second+ramp} {vdd})
Xdrlatr_1_f_release drlatr_1_f_release_last 0 0 vpwr vpwr drlatr_1_f_release_dk drlatr_1_f_release_q drlatr_1_f_release_dk drlatr_1_f_release_ko 0 drlatr_1_f_release_tq drlatr_1
Cdrlatr_1_f_release drlatr_1_f_release_q 0 10f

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

* th22r0_1 set
meas tran th22r0_1_set_ab trig v(th22r0_1_set_ab_last) val=$&half td=$&second rise=1 targ v(th22r0_1_set_ab_z) val=$&half td=$&second rise=1
meas tran th22r0_1_set_a trig v(th22r0_1_set_a_last) val=$&half td=$&second rise=1 targ v(th22r0_1_set_a_z) val=$&half td=$&second rise=1
meas tran th22r0_1_set_b trig v(th22r0_1_set_b_last) val=$&half td=$&second rise=1 targ v(th22r0_1_set_b_z) val=$&half td=$&second rise=1

* th22r0_1 reset
meas tran th22r0_1_reset_ab trig v(th22r0_1_reset_ab_last) val=$&half td=$&third fall=1 targ v(th22r0_1_reset_ab_z) val=$&half td=$&third fall=1
meas tran th22r0_1_reset_a trig v(th22r0_1_reset_a_last) val=$&half td=$&third fall=1 targ v(th22r0_1_reset_a_z) val=$&half td=$&third fall=1
meas tran th22r0_1_reset_b trig v(th22r0_1_reset_b_last) val=$&half td=$&third fall=1 targ v(th22r0_1_reset_b_z) val=$&half td=$&third fall=1

* th22r0_1 reset pin and release
meas tran th22r0_1_pin trig v(th22r0_1_pin_last) val=$&half td=$&second fall=1 targ v(th22r0_1_pin_z) val=$&half td=$&second fall=1
meas tran th22r0_1_release trig v(th22r0_1_release_last) val=$&half td=$&second rise=1 targ v(th22r0_1_release_z) val=$&half td=$&second rise=1

* th22r1_1 set
meas tran th22r1_1_set_ab trig v(th22r1_1_set_ab_last) val=$&half td=$&second rise=1 targ v(th22r1_1_set_ab_z) val=$&half td=$&second rise=1
meas tran th22r1_1_set_a trig v(th22r1_1_set_a_last) val=$&half td=$&second rise=1 targ v(th22r1_1_set_a_z) val=$&half td=$&second rise=1
meas tran th22r1_1_set_b trig v(th22r1_1_set_b_last) val=$&half td=$&second rise=1 targ v(th22r1_1_set_b_z) val=$&half td=$&second rise=1

* th22r1_1 reset
meas tran th22r1_1_reset_ab trig v(th22r1_1_reset_ab_last) val=$&half td=$&third fall=1 targ v(th22r1_1_reset_ab_z) val=$&half td=$&third fall=1
meas tran th22r1_1_reset_a trig v(th22r1_1_reset_a_last) val=$&half td=$&third fall=1 targ v(th22r1_1_reset_a_z) val=$&half td=$&third fall=1
meas tran th22r1_1_reset_b trig v(th22r1_1_reset_b_last) val=$&half td=$&third fall=1 targ v(th22r1_1_reset_b_z) val=$&half td=$&third fall=1

* th22r1_1 set pin and release
meas tran th22r1_1_pin trig v(th22r1_1_pin_last) val=$&half td=$&second fall=1 targ v(th22r1_1_pin_z) val=$&half td=$&second rise=1
meas tran th22r1_1_release trig v(th22r1_1_release_last) val=$&half td=$&second rise=1 targ v(th22r1_1_release_z) val=$&half td=$&second fall=1

* th22r0_1 figures in ns
let th22r0_1_set_ab_ns = th22r0_1_set_ab*1e9
let th22r0_1_set_a_ns = th22r0_1_set_a*1e9
let th22r0_1_set_b_ns = th22r0_1_set_b*1e9
let th22r0_1_reset_ab_ns = th22r0_1_reset_ab*1e9
let th22r0_1_reset_a_ns = th22r0_1_reset_a*1e9
let th22r0_1_reset_b_ns = th22r0_1_reset_b*1e9
let th22r0_1_pin_ns = th22r0_1_pin*1e9
let th22r0_1_release_ns = th22r0_1_release*1e9
echo th22r0_1_delay_ns = $&th22r0_1_set_ab_ns
echo th22r0_1_delay_ns = $&th22r0_1_set_a_ns
echo th22r0_1_delay_ns = $&th22r0_1_set_b_ns
echo th22r0_1_delay_ns = $&th22r0_1_reset_ab_ns
echo th22r0_1_delay_ns = $&th22r0_1_reset_a_ns
echo th22r0_1_delay_ns = $&th22r0_1_reset_b_ns
echo th22r0_1_delay_ns = $&th22r0_1_pin_ns
echo th22r0_1_delay_ns = $&th22r0_1_release_ns

* th22r1_1 figures in ns
let th22r1_1_set_ab_ns = th22r1_1_set_ab*1e9
let th22r1_1_set_a_ns = th22r1_1_set_a*1e9
let th22r1_1_set_b_ns = th22r1_1_set_b*1e9
let th22r1_1_reset_ab_ns = th22r1_1_reset_ab*1e9
let th22r1_1_reset_a_ns = th22r1_1_reset_a*1e9
let th22r1_1_reset_b_ns = th22r1_1_reset_b*1e9
let th22r1_1_pin_ns = th22r1_1_pin*1e9
let th22r1_1_release_ns = th22r1_1_release*1e9
echo th22r1_1_delay_ns = $&th22r1_1_set_ab_ns
echo th22r1_1_delay_ns = $&th22r1_1_set_a_ns
echo th22r1_1_delay_ns = $&th22r1_1_set_b_ns
echo th22r1_1_delay_ns = $&th22r1_1_reset_ab_ns
echo th22r1_1_delay_ns = $&th22r1_1_reset_a_ns
echo th22r1_1_delay_ns = $&th22r1_1_reset_b_ns
echo th22r1_1_delay_ns = $&th22r1_1_pin_ns
echo th22r1_1_delay_ns = $&th22r1_1_release_ns

* th23_1 set
meas tran th23_1_set_ab trig v(th23_1_set_ab_last) val=$&half td=$&second rise=1 targ v(th23_1_set_ab_z) val=$&half td=$&second rise=1
meas tran th23_1_set_bc trig v(th23_1_set_bc_last) val=$&half td=$&second rise=1 targ v(th23_1_set_bc_z) val=$&half td=$&second rise=1
meas tran th23_1_set_ca trig v(th23_1_set_ca_last) val=$&half td=$&second rise=1 targ v(th23_1_set_ca_z) val=$&half td=$&second rise=1
meas tran th23_1_set_a trig v(th23_1_set_a_last) val=$&half td=$&second rise=1 targ v(th23_1_set_a_z) val=$&half td=$&second rise=1
meas tran th23_1_set_b trig v(th23_1_set_b_last) val=$&half td=$&second rise=1 targ v(th23_1_set_b_z) val=$&half td=$&second rise=1
meas tran th23_1_set_c trig v(th23_1_set_c_last) val=$&half td=$&second rise=1 targ v(th23_1_set_c_z) val=$&half td=$&second rise=1

* th23_1 reset
meas tran th23_1_reset_ab trig v(th23_1_reset_ab_last) val=$&half td=$&third fall=1 targ v(th23_1_reset_ab_z) val=$&half td=$&third fall=1
meas tran th23_1_reset_abc trig v(th23_1_reset_abc_last) val=$&half td=$&third fall=1 targ v(th23_1_reset_abc_z) val=$&half td=$&third fall=1
meas tran th23_1_reset_a trig v(th23_1_reset_a_last) val=$&half td=$&third fall=1 targ v(th23_1_reset_a_z) val=$&half td=$&third fall=1
meas tran th23_1_reset_b trig v(th23_1_reset_b_last) val=$&half td=$&third fall=1 targ v(th23_1_reset_b_z) val=$&half td=$&third fall=1
meas tran th23_1_reset_c trig v(th23_1_reset_c_last) val=$&half td=$&third fall=1 targ v(th23_1_reset_c_z) val=$&half td=$&third fall=1

* th23_1 figures in ns
let th23_1_set_ab_ns = th23_1_set_ab*1e9
let th23_1_set_bc_ns = th23_1_set_bc*1e9
let th23_1_set_ca_ns = th23_1_set_ca*1e9
let th23_1_set_a_ns = th23_1_set_a*1e9
let th23_1_set_b_ns = th23_1_set_b*1e9
let th23_1_set_c_ns = th23_1_set_c*1e9
let th23_1_reset_ab_ns = th23_1_reset_ab*1e9
let th23_1_reset_abc_ns = th23_1_reset_abc*1e9
let th23_1_reset_a_ns = th23_1_reset_a*1e9
let th23_1_reset_b_ns = th23_1_reset_b*1e9
let th23_1_reset_c_ns = th23_1_reset_c*1e9
echo th23_1_delay_ns = $&th23_1_set_ab_ns
echo th23_1_delay_ns = $&th23_1_set_bc_ns
echo th23_1_delay_ns = $&th23_1_set_ca_ns
echo th23_1_delay_ns = $&th23_1_set_a_ns
echo th23_1_delay_ns = $&th23_1_set_b_ns
echo th23_1_delay_ns = $&th23_1_set_c_ns
echo th23_1_delay_ns = $&th23_1_reset_ab_ns
echo th23_1_delay_ns = $&th23_1_reset_abc_ns
echo th23_1_delay_ns = $&th23_1_reset_a_ns
echo th23_1_delay_ns = $&th23_1_reset_b_ns
echo th23_1_delay_ns = $&th23_1_reset_c_ns

* th22_2 set and reset
meas tran th22_2_set_ab trig v(th22_2_set_ab_last) val=$&half td=$&second rise=1 targ v(th22_2_set_ab_z) val=$&half td=$&second rise=1
meas tran th22_2_set_a trig v(th22_2_set_a_last) val=$&half td=$&second rise=1 targ v(th22_2_set_a_z) val=$&half td=$&second rise=1
meas tran th22_2_set_b trig v(th22_2_set_b_last) val=$&half td=$&second rise=1 targ v(th22_2_set_b_z) val=$&half td=$&second rise=1
meas tran th22_2_reset_ab trig v(th22_2_reset_ab_last) val=$&half td=$&third fall=1 targ v(th22_2_reset_ab_z) val=$&half td=$&third fall=1
meas tran th22_2_reset_a trig v(th22_2_reset_a_last) val=$&half td=$&third fall=1 targ v(th22_2_reset_a_z) val=$&half td=$&third fall=1
meas tran th22_2_reset_b trig v(th22_2_reset_b_last) val=$&half td=$&third fall=1 targ v(th22_2_reset_b_z) val=$&half td=$&third fall=1

* th22_2 figures in ns
let th22_2_set_ab_ns = th22_2_set_ab*1e9
let th22_2_set_a_ns = th22_2_set_a*1e9
let th22_2_set_b_ns = th22_2_set_b*1e9
let th22_2_reset_ab_ns = th22_2_reset_ab*1e9
let th22_2_reset_a_ns = th22_2_reset_a*1e9
let th22_2_reset_b_ns = th22_2_reset_b*1e9
echo th22_2_delay_ns = $&th22_2_set_ab_ns
echo th22_2_delay_ns = $&th22_2_set_a_ns
echo th22_2_delay_ns = $&th22_2_set_b_ns
echo th22_2_delay_ns = $&th22_2_reset_ab_ns
echo th22_2_delay_ns = $&th22_2_reset_a_ns
echo th22_2_delay_ns = $&th22_2_reset_b_ns

* th33_1 set and reset
meas tran th33_1_set_abc trig v(th33_1_set_abc_last) val=$&half td=$&second rise=1 targ v(th33_1_set_abc_z) val=$&half td=$&second rise=1
meas tran th33_1_set_a trig v(th33_1_set_a_last) val=$&half td=$&second rise=1 targ v(th33_1_set_a_z) val=$&half td=$&second rise=1
meas tran th33_1_set_b trig v(th33_1_set_b_last) val=$&half td=$&second rise=1 targ v(th33_1_set_b_z) val=$&half td=$&second rise=1
meas tran th33_1_set_c trig v(th33_1_set_c_last) val=$&half td=$&second rise=1 targ v(th33_1_set_c_z) val=$&half td=$&second rise=1
meas tran th33_1_reset_abc trig v(th33_1_reset_abc_last) val=$&half td=$&third fall=1 targ v(th33_1_reset_abc_z) val=$&half td=$&third fall=1
meas tran th33_1_reset_a trig v(th33_1_reset_a_last) val=$&half td=$&third fall=1 targ v(th33_1_reset_a_z) val=$&half td=$&third fall=1
meas tran th33_1_reset_b trig v(th33_1_reset_b_last) val=$&half td=$&third fall=1 targ v(th33_1_reset_b_z) val=$&half td=$&third fall=1
meas tran th33_1_reset_c trig v(th33_1_reset_c_last) val=$&half td=$&third fall=1 targ v(th33_1_reset_c_z) val=$&half td=$&third fall=1

* th33_1 figures in ns
let th33_1_set_abc_ns = th33_1_set_abc*1e9
let th33_1_set_a_ns = th33_1_set_a*1e9
let th33_1_set_b_ns = th33_1_set_b*1e9
let th33_1_set_c_ns = th33_1_set_c*1e9
let th33_1_reset_abc_ns = th33_1_reset_abc*1e9
let th33_1_reset_a_ns = th33_1_reset_a*1e9
let th33_1_reset_b_ns = th33_1_reset_b*1e9
let th33_1_reset_c_ns = th33_1_reset_c*1e9
echo th33_1_delay_ns = $&th33_1_set_abc_ns
echo th33_1_delay_ns = $&th33_1_set_a_ns
echo th33_1_delay_ns = $&th33_1_set_b_ns
echo th33_1_delay_ns = $&th33_1_set_c_ns
echo th33_1_delay_ns = $&th33_1_reset_abc_ns
echo th33_1_delay_ns = $&th33_1_reset_a_ns
echo th33_1_delay_ns = $&th33_1_reset_b_ns
echo th33_1_delay_ns = $&th33_1_reset_c_ns

* th24_1 set and reset
meas tran th24_1_set_ab trig v(th24_1_set_ab_last) val=$&half td=$&second rise=1 targ v(th24_1_set_ab_z) val=$&half td=$&second rise=1
meas tran th24_1_set_ac trig v(th24_1_set_ac_last) val=$&half td=$&second rise=1 targ v(th24_1_set_ac_z) val=$&half td=$&second rise=1
meas tran th24_1_set_ad trig v(th24_1_set_ad_last) val=$&half td=$&second rise=1 targ v(th24_1_set_ad_z) val=$&half td=$&second rise=1
meas tran th24_1_set_bc trig v(th24_1_set_bc_last) val=$&half td=$&second rise=1 targ v(th24_1_set_bc_z) val=$&half td=$&second rise=1
meas tran th24_1_set_bd trig v(th24_1_set_bd_last) val=$&half td=$&second rise=1 targ v(th24_1_set_bd_z) val=$&half td=$&second rise=1
meas tran th24_1_set_cd trig v(th24_1_set_cd_last) val=$&half td=$&second rise=1 targ v(th24_1_set_cd_z) val=$&half td=$&second rise=1
meas tran th24_1_set_a trig v(th24_1_set_a_last) val=$&half td=$&second rise=1 targ v(th24_1_set_a_z) val=$&half td=$&second rise=1
meas tran th24_1_set_b trig v(th24_1_set_b_last) val=$&half td=$&second rise=1 targ v(th24_1_set_b_z) val=$&half td=$&second rise=1
meas tran th24_1_set_c trig v(th24_1_set_c_last) val=$&half td=$&second rise=1 targ v(th24_1_set_c_z) val=$&half td=$&second rise=1
meas tran th24_1_set_d trig v(th24_1_set_d_last) val=$&half td=$&second rise=1 targ v(th24_1_set_d_z) val=$&half td=$&second rise=1
meas tran th24_1_reset_abcd trig v(th24_1_reset_abcd_last) val=$&half td=$&third fall=1 targ v(th24_1_reset_abcd_z) val=$&half td=$&third fall=1
meas tran th24_1_reset_a trig v(th24_1_reset_a_last) val=$&half td=$&third fall=1 targ v(th24_1_reset_a_z) val=$&half td=$&third fall=1
meas tran th24_1_reset_b trig v(th24_1_reset_b_last) val=$&half td=$&third fall=1 targ v(th24_1_reset_b_z) val=$&half td=$&third fall=1
meas tran th24_1_reset_c trig v(th24_1_reset_c_last) val=$&half td=$&third fall=1 targ v(th24_1_reset_c_z) val=$&half td=$&third fall=1
meas tran th24_1_reset_d trig v(th24_1_reset_d_last) val=$&half td=$&third fall=1 targ v(th24_1_reset_d_z) val=$&half td=$&third fall=1

* th24_1 figures in ns
let th24_1_set_ab_ns = th24_1_set_ab*1e9
let th24_1_set_ac_ns = th24_1_set_ac*1e9
let th24_1_set_ad_ns = th24_1_set_ad*1e9
let th24_1_set_bc_ns = th24_1_set_bc*1e9
let th24_1_set_bd_ns = th24_1_set_bd*1e9
let th24_1_set_cd_ns = th24_1_set_cd*1e9
let th24_1_set_a_ns = th24_1_set_a*1e9
let th24_1_set_b_ns = th24_1_set_b*1e9
let th24_1_set_c_ns = th24_1_set_c*1e9
let th24_1_set_d_ns = th24_1_set_d*1e9
let th24_1_reset_abcd_ns = th24_1_reset_abcd*1e9
let th24_1_reset_a_ns = th24_1_reset_a*1e9
let th24_1_reset_b_ns = th24_1_reset_b*1e9
let th24_1_reset_c_ns = th24_1_reset_c*1e9
let th24_1_reset_d_ns = th24_1_reset_d*1e9
echo th24_1_delay_ns = $&th24_1_set_ab_ns
echo th24_1_delay_ns = $&th24_1_set_ac_ns
echo th24_1_delay_ns = $&th24_1_set_ad_ns
echo th24_1_delay_ns = $&th24_1_set_bc_ns
echo th24_1_delay_ns = $&th24_1_set_bd_ns
echo th24_1_delay_ns = $&th24_1_set_cd_ns
echo th24_1_delay_ns = $&th24_1_set_a_ns
echo th24_1_delay_ns = $&th24_1_set_b_ns
echo th24_1_delay_ns = $&th24_1_set_c_ns
echo th24_1_delay_ns = $&th24_1_set_d_ns
echo th24_1_delay_ns = $&th24_1_reset_abcd_ns
echo th24_1_delay_ns = $&th24_1_reset_a_ns
echo th24_1_delay_ns = $&th24_1_reset_b_ns
echo th24_1_delay_ns = $&th24_1_reset_c_ns
echo th24_1_delay_ns = $&th24_1_reset_d_ns

* drlatr_1 set, reset, reset pin and release of each rail
meas tran drlatr_1_t_set_dk trig v(drlatr_1_t_set_dk_last) val=$&half td=$&second rise=1 targ v(drlatr_1_t_set_dk_q) val=$&half td=$&second rise=1
meas tran drlatr_1_t_set_d trig v(drlatr_1_t_set_d_last) val=$&half td=$&second rise=1 targ v(drlatr_1_t_set_d_q) val=$&half td=$&second rise=1
meas tran drlatr_1_t_set_k trig v(drlatr_1_t_set_k_last) val=$&half td=$&second rise=1 targ v(drlatr_1_t_set_k_q) val=$&half td=$&second rise=1
meas tran drlatr_1_t_reset_dk trig v(drlatr_1_t_reset_dk_last) val=$&half td=$&third fall=1 targ v(drlatr_1_t_reset_dk_q) val=$&half td=$&third fall=1
meas tran drlatr_1_t_reset_d trig v(drlatr_1_t_reset_d_last) val=$&half td=$&third fall=1 targ v(drlatr_1_t_reset_d_q) val=$&half td=$&third fall=1
meas tran drlatr_1_t_reset_k trig v(drlatr_1_t_reset_k_last) val=$&half td=$&third fall=1 targ v(drlatr_1_t_reset_k_q) val=$&half td=$&third fall=1
meas tran drlatr_1_t_pin trig v(drlatr_1_t_pin_last) val=$&half td=$&second fall=1 targ v(drlatr_1_t_pin_q) val=$&half td=$&second fall=1
meas tran drlatr_1_t_release trig v(drlatr_1_t_release_last) val=$&half td=$&second rise=1 targ v(drlatr_1_t_release_q) val=$&half td=$&second rise=1
meas tran drlatr_1_f_set_dk trig v(drlatr_1_f_set_dk_last) val=$&half td=$&second rise=1 targ v(drlatr_1_f_set_dk_q) val=$&half td=$&second rise=1
meas tran drlatr_1_f_set_d trig v(drlatr_1_f_set_d_last) val=$&half td=$&second rise=1 targ v(drlatr_1_f_set_d_q) val=$&half td=$&second rise=1
meas tran drlatr_1_f_set_k trig v(drlatr_1_f_set_k_last) val=$&half td=$&second rise=1 targ v(drlatr_1_f_set_k_q) val=$&half td=$&second rise=1
meas tran drlatr_1_f_reset_dk trig v(drlatr_1_f_reset_dk_last) val=$&half td=$&third fall=1 targ v(drlatr_1_f_reset_dk_q) val=$&half td=$&third fall=1
meas tran drlatr_1_f_reset_d trig v(drlatr_1_f_reset_d_last) val=$&half td=$&third fall=1 targ v(drlatr_1_f_reset_d_q) val=$&half td=$&third fall=1
meas tran drlatr_1_f_reset_k trig v(drlatr_1_f_reset_k_last) val=$&half td=$&third fall=1 targ v(drlatr_1_f_reset_k_q) val=$&half td=$&third fall=1
meas tran drlatr_1_f_pin trig v(drlatr_1_f_pin_last) val=$&half td=$&second fall=1 targ v(drlatr_1_f_pin_q) val=$&half td=$&second fall=1
meas tran drlatr_1_f_release trig v(drlatr_1_f_release_last) val=$&half td=$&second rise=1 targ v(drlatr_1_f_release_q) val=$&half td=$&second rise=1

* drlatr_1 figures in ns
let drlatr_1_t_set_dk_ns = drlatr_1_t_set_dk*1e9
let drlatr_1_t_set_d_ns = drlatr_1_t_set_d*1e9
let drlatr_1_t_set_k_ns = drlatr_1_t_set_k*1e9
let drlatr_1_t_reset_dk_ns = drlatr_1_t_reset_dk*1e9
let drlatr_1_t_reset_d_ns = drlatr_1_t_reset_d*1e9
let drlatr_1_t_reset_k_ns = drlatr_1_t_reset_k*1e9
let drlatr_1_t_pin_ns = drlatr_1_t_pin*1e9
let drlatr_1_t_release_ns = drlatr_1_t_release*1e9
let drlatr_1_f_set_dk_ns = drlatr_1_f_set_dk*1e9
let drlatr_1_f_set_d_ns = drlatr_1_f_set_d*1e9
let drlatr_1_f_set_k_ns = drlatr_1_f_set_k*1e9
let drlatr_1_f_reset_dk_ns = drlatr_1_f_reset_dk*1e9
let drlatr_1_f_reset_d_ns = drlatr_1_f_reset_d*1e9
let drlatr_1_f_reset_k_ns = drlatr_1_f_reset_k*1e9
let drlatr_1_f_pin_ns = drlatr_1_f_pin*1e9
let drlatr_1_f_release_ns = drlatr_1_f_release*1e9
echo drlatr_1_delay_ns = $&drlatr_1_t_set_dk_ns
echo drlatr_1_delay_ns = $&drlatr_1_t_set_d_ns
echo drlatr_1_delay_ns = $&drlatr_1_t_set_k_ns
echo drlatr_1_delay_ns = $&drlatr_1_t_reset_dk_ns
echo drlatr_1_delay_ns = $&drlatr_1_t_reset_d_ns
echo drlatr_1_delay_ns = $&drlatr_1_t_reset_k_ns
echo drlatr_1_delay_ns = $&drlatr_1_t_pin_ns
echo drlatr_1_delay_ns = $&drlatr_1_t_release_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_set_dk_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_set_d_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_set_k_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_reset_dk_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_reset_d_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_reset_k_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_pin_ns
echo drlatr_1_delay_ns = $&drlatr_1_f_release_ns
.endc

.end
