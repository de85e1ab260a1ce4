* vga_stage frequency response at both ends of vctl
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 0.5
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
* maximum-gain end, gain relative to a unit differential input
op
write ac_op_max.raw
ac dec 40 1 3g
let gain = db(v(outp)-v(outn))
meas ac gain_max_db find gain at=70e6
let edge = gain_max_db - 3
meas ac f_hp_hz when gain=edge rise=1
meas ac bw_hz when gain=edge fall=last
meas ac peak_db max gain from=f_hp_hz to=bw_hz
let peaking = peak_db - gain_max_db
let high_pass = f_hp_hz/1e6
let band = bw_hz/1e6
set gain_max = "$&gain_max_db"
set peaking_db = "$&peaking"
set f_hp_mhz = "$&high_pass"
set bw_mhz = "$&band"

* minimum-gain end
alter vctl dc = 0.15
op
write ac_op_min.raw
ac lin 1 70e6 70e6
let gain_min_db = db(v(outp)-v(outn))
echo "gain_max_db = $gain_max"
echo "bw_mhz = $bw_mhz"
echo "peaking_db = $peaking_db"
echo "f_hp_mhz = $f_hp_mhz"
print gain_min_db
.endc
.end
