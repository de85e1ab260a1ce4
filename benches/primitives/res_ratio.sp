* res_ratio: ratio of the two groups of the stage's load R1, guard_ring_res_array_rppd_w0p5_l8p05_u2n2_parallel_d1_w0p6_g0p6_p0p36, against the drawn ratio of 1

* each group from {vdd} through its own meter, its far end grounded
Vdd vdd 0 {vdd}
V0 vdd a0 0
V1 vdd a1 0
Vend0 b0 0 0
Vend1 b1 0 0
Vsub sub 0 0

Xdut a0 b0 a1 b1 sub guard_ring_res_array_rppd_w0p5_l8p05_u2n2_parallel_d1_w0p6_g0p6_p0p36

.control
op
let r_group0_ohm = v(vdd)/i(v0)
let r_group1_ohm = v(vdd)/i(v1)
let error_pct = (r_group0_ohm/r_group1_ohm - 1)*100
print error_pct r_group0_ohm r_group1_ohm
.endc
.end
