* design 4 gain and phase at 70 MHz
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
ac lin 1 70e6 70e6
let gain_70_db = db(v(outp)-v(outn))
let phase_70_deg = 180/pi*cph(v(outp)-v(outn))
print gain_70_db phase_70_deg
.endc
.end
