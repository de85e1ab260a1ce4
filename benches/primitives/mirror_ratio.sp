* mirror_ratio: each output group of the stage's tail bank guard_ring_mos_array_nmos_w10_l1_f2_u1n28n5n2n2_r1_d1_w0p6_g0p6_p0p36 against its drawn ratio

* 10 uA into the one-unit reference group, every output drain held at the reference drain voltage
Vdd vdd 0 {vdd}
Iin vdd d0 10u
Vdiode d0 g0 0
Ehold held 0 d0 0 1
Vout1 held d1 0
Vout2 held d2 0
Vout3 held d3 0
Vout4 held d4 0
Vsource s 0 0
Vsub sub 0 0

Xdut d0 d1 d2 d3 d4 g0 s sub guard_ring_mos_array_nmos_w10_l1_f2_u1n28n5n2n2_r1_d1_w0p6_g0p6_p0p36

.control
op
* the groups hold 28, 5, 2 and 2 units against the reference's one
let error_pct = (i(vout1)/(28*10u) - 1)*100
print error_pct
let error_pct = (i(vout2)/(5*10u) - 1)*100
print error_pct
let error_pct = (i(vout3)/(2*10u) - 1)*100
print error_pct
let error_pct = (i(vout4)/(2*10u) - 1)*100
print error_pct
.endc
.end
