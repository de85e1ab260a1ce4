* vga_stage Bode magnitude at both ends of vctl
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 0.5
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
* maximum-gain end, then the minimum-gain end
ac dec 40 1 3g
let gain = db(v(outp)-v(outn))
wrdata bode_max.txt gain
alter vctl dc = 0.15
ac dec 40 1 3g
let gain = db(v(outp)-v(outn))
wrdata bode_min.txt gain
.endc
.end
