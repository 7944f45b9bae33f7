a measure that fails, for tests/compare.test
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 PWL(0 0 1n 0 1.1n 1.8)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 3n
meas tran good trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1
meas tran bad trig v(a) val=0.9 rise=1 targ v(b) val=0.9 fall=1
let good_ns = good*1e9
let bad_ns = bad*1e9
echo good_ns = $&good_ns
echo bad_ns = $&bad_ns
.endc
.end
