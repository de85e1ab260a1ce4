* vga_stage supply current at both ends of vctl
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm 0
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
