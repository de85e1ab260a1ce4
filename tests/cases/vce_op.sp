* vga_stage operating point at maximum gain, for the Vce step
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vctl vctl 0 1.2
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(xdut.x1p)={vdd-0.3} v(xdut.x1n)={vdd-0.3}
Vdiff inp cm 0
Ein inn cm inp cm -1
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
op
write op.raw
.endc
.end
