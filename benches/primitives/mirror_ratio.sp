* mirror_ratio: output current of guard_ring_mos_mirror_nmos_w10_l1_f2_r1to26_d1_w0p6_g0p6_p0p36 against its drawn ratio of 26

* 10 uA into the diode side, the output drain held at the input drain voltage
Vdd vdd 0 {vdd}
Iin vdd din 10u
Vdiode din g 0
Ehold held 0 din 0 1
Vout held dout 0
Vsource s 0 0
Vsub sub 0 0

Xdut din dout g s sub guard_ring_mos_mirror_nmos_w10_l1_f2_r1to26_d1_w0p6_g0p6_p0p36

.control
op
let error_pct = (i(vout)/(26*10u) - 1)*100
print error_pct
.endc
.end
