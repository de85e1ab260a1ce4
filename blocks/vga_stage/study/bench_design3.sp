* design 3 operating point and frequency response at the maximum-gain end
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vctl vctl 0 {vctl}
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.25} v(outn)={vdd-0.25} v(cm)={vdd-0.25}
Vdiff inp cm dc 0 ac 0.5
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
Cw3 outp 0 {cwire2}
Cw4 outn 0 {cwire2}
Xdut vdd 0 inp inn outp outn vctl iref sp sn sp sn design3 tail_units={tail_units} l_bottom={l_bottom}

.control
op
let idd_ma = -i(vdd)*1000
let tail_ua = (@n.xdut.xmta.nsg13_hv_nmos[ids] + @n.xdut.xmsa.nsg13_hv_nmos[ids])*1e6
let load_ohm = (v(vdd) - (v(outp)+v(outn))/2)/(tail_ua*0.5e-6)
print idd_ma tail_ua load_ohm
ac dec 40 1 3g
let gain = db(v(outp)-v(outn))
meas ac gain_70_db find gain at=70e6
let edge = gain_70_db - 3
meas ac bw_hz when gain=edge fall=last
let bw_mhz = bw_hz/1e6
print gain_70_db bw_mhz
.endc
.end
