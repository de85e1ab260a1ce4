* pair_offset: input-referred offset of guard_ring_hbt_pair_1d_u4_nxa2_nxb2_d1_w0p6_g0p6_p0p36 at 0.25 mA per side

* supply, equal loads and tail
Vdd vdd 0 {vdd}
Rload1 vdd c1 1k
Rload2 vdd c2 1k
Itail e 0 0.5m

* inputs at 1.0 V, the difference on b1
Vcm cm 0 1.0
Vdiff b1 cm 0
Vref b2 cm 0

Xdut c1 c2 b1 b2 e 0 guard_ring_hbt_pair_1d_u4_nxa2_nxb2_d1_w0p6_g0p6_p0p36

.control
dc Vdiff -2m 2m 1u
meas dc vos_v when v(c1)=v(c2)
let vos_mv = vos_v * 1000
print vos_mv
.endc
.end
