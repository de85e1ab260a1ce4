* three design 4 stages in a chain, frequency response at both ends of vctl
Biref2 vdd iref2 i=10u*(temper+273.15)/300.15*min(1, max(0, v(vdd)/{vdd}))
Biref3 vdd iref3 i=10u*(temper+273.15)/300.15*min(1, max(0, v(vdd)/{vdd}))
.nodeset v(mid1p)={vdd-0.04} v(mid1n)={vdd-0.04} v(mid2p)={vdd-0.04} v(mid2n)={vdd-0.04}
.nodeset v(xsecond.x1p)={vdd-0.3} v(xsecond.x1n)={vdd-0.3} v(xthird.x1p)={vdd-0.3} v(xthird.x1n)={vdd-0.3}
Vdiff inp cm dc 0 ac 0.5
Xdut vdd 0 inp inn mid1p mid1n vctl iref vga_stage
Xsecond vdd 0 mid1p mid1n mid2p mid2n vctl iref2 vga_stage
Xthird vdd 0 mid2p mid2n outp outn vctl iref3 vga_stage

.csparam vctl_min={vctl_min}

.control
* maximum-gain end
ac dec 40 1 3g
let gain = db(v(outp)-v(outn))
meas ac gain_max_db find gain at=70e6
let edge = gain_max_db - 3
meas ac f_hp_hz when gain=edge rise=1
meas ac bw_hz when gain=edge fall=last
meas ac gain_peak_db max gain from=f_hp_hz to=bw_hz
let near_peak = gain_peak_db - 0.01
meas ac f_peak_hz when gain=near_peak rise=1 from=f_hp_hz
let peaking_db = gain_peak_db - gain_max_db
let f_hp_mhz = f_hp_hz/1e6
let bw_mhz = bw_hz/1e6
let f_peak_mhz = f_peak_hz/1e6
print gain_max_db f_hp_mhz bw_mhz peaking_db f_peak_mhz

* minimum-gain end
alter vctl dc = $&vctl_min
ac lin 1 70e6 70e6
let gain_min_db = db(v(outp)-v(outn))
print gain_min_db
.endc
.end
