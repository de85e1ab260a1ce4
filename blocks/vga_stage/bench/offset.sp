* vga_stage output offset with the inputs tied, at maximum gain
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm 0
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
op
write offset_op.raw
let vos_mv = (v(outp)-v(outn))*1000
print vos_mv
.endc
.end
