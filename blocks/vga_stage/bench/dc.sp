* vga_stage supply current at both ends of vctl
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*(temper+273.15)/300.15
Vctl vctl 0 1.2
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(xdut.x1p)={vdd-0.3} v(xdut.x1n)={vdd-0.3}
Vdiff inp cm 0
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
* maximum-gain end, then the input difference far past the linear range
op
let idd = -i(vdd)*1000
set idd_max = "$&idd"
write dc_op_max.raw
dc vdiff -0.4 0.4 0.02
write dc_sweep_max.raw

* minimum-gain end
alter vctl dc = 0.15
op
let idd = -i(vdd)*1000
set idd_min = "$&idd"
write dc_op_min.raw
dc vdiff -0.4 0.4 0.02
write dc_sweep_min.raw

* report the greater supply current
let both = vector(2)
let both[0] = $idd_max
let both[1] = $idd_min
let idd_ma = vecmax(both)
print idd_ma
.endc
.end
