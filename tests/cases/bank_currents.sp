* current of each output group of a five-group tail bank, drains at the reference drain voltage
Vdd vdd 0 {vdd}
Iin vdd d0 10u
Vdiode d0 g0 0
Ehold held 0 d0 0 1
V1 held d1 0
V2 held d2 0
V3 held d3 0
V4 held d4 0
Vsource s 0 0
Vsub sub 0 0
Xdut d0 d1 d2 d3 d4 g0 s sub CELL
.control
op
let i1_ua = i(v1)*1e6
let i2_ua = i(v2)*1e6
let i3_ua = i(v3)*1e6
let i4_ua = i(v4)*1e6
print i1_ua i2_ua i3_ua i4_ua
.endc
.end
