* design 4 offset loop gain, opened at the error amplifier gates
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vctl vctl 0 {vctl}
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(x1p)={vdd-0.3} v(x1n)={vdd-0.3} v(cm)={vdd-0.04}
Vdiff inp cm 0
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
Cw1 x1p 0 {cwire1}
Cw2 x1n 0 {cwire1}
Cw3 outp 0 {cwire2}
Cw4 outn 0 {cwire2}
Xdut vdd 0 inp inn outp outn vctl iref x1p x1n sp sn gp gn design4

* close the loop at DC and drive the gates alone in .ac
Lbp sp gp 1e9
Lbn sn gn 1e9
Cip gp tp 1
Cin gn tn 1
Vtp tp 0 dc 0 ac 0.5
Etn tn 0 tp 0 -1

.control
ac dec 40 0.1 1g
let loop = -(v(sp)-v(sn))/(v(gp)-v(gn))
let loop_db = db(loop)
meas ac loop_dc_db find loop_db at=1
let loop_dc = 10^(loop_dc_db/20)
meas ac f_unity_hz when loop_db=0 fall=1
let phase = 180/pi*cph(loop)
meas ac phase_unity_deg find phase at=f_unity_hz
let phase_margin_deg = 180 + phase_unity_deg
let f_unity_mhz = f_unity_hz/1e6
let ea_gain = abs((v(xdut.eadb)-v(xdut.eada))/(v(gp)-v(gn)))
let injector_gain = abs((v(x1p)-v(x1n))/(v(xdut.eadb)-v(xdut.eada)))
let stage2_gain = abs((v(outp)-v(outn))/(v(x1p)-v(x1n)))
meas ac ea_gain_dc find ea_gain at=1
meas ac injector_gain_dc find injector_gain at=1
meas ac stage2_gain_dc find stage2_gain at=1
print loop_dc f_unity_mhz phase_margin_deg ea_gain_dc injector_gain_dc stage2_gain_dc
.endc
.end
