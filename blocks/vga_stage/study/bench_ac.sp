* design 4 frequency response at the maximum-gain end
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vctl vctl 0 {vctl}
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(x1p)={vdd-0.3} v(x1n)={vdd-0.3} v(cm)={vdd-0.04}
Vdiff inp cm dc 0 ac 0.5
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
Cw1 x1p 0 {cwire1}
Cw2 x1n 0 {cwire1}
Cw3 outp 0 {cwire2}
Cw4 outn 0 {cwire2}
Xdut vdd 0 inp inn outp outn vctl iref x1p x1n sp sn sp sn design4

.control
ac dec 40 1 3g
let gain = db(v(outp)-v(outn))
meas ac gain_70_db find gain at=70e6
meas ac gain_dc_db find gain at=1
let edge = gain_70_db - 3
meas ac f_hp_hz when gain=edge rise=1
meas ac bw_hz when gain=edge fall=last
meas ac gain_peak_db max gain from=f_hp_hz to=bw_hz
let peaking_db = gain_peak_db - gain_70_db
let f_hp_mhz = f_hp_hz/1e6
let bw_mhz = bw_hz/1e6
print gain_70_db gain_dc_db f_hp_mhz bw_mhz peaking_db
.endc
.end
