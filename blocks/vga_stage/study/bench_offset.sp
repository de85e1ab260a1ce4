* design 4 output offset with the inputs tied
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vctl vctl 0 {vctl}
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(x1p)={vdd-0.3} v(x1n)={vdd-0.3} v(cm)={vdd-0.04}
Vdiff inp cm 0
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
Xdut vdd 0 inp inn outp outn vctl iref x1p x1n sp sn sp sn design4

.control
op
let vos_mv = (v(outp)-v(outn))*1000
let vos_x1_mv = (v(x1p)-v(x1n))*1000
let ea_diff_mv = (v(xdut.eadb)-v(xdut.eada))*1000
print vos_mv vos_x1_mv ea_diff_mv
.endc
.end
