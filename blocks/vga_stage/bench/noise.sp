* vga_stage spot noise figure at 70 MHz and maximum gain, 50 ohm source per side
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*(temper+273.15)/300.15
Vctl vctl 0 1.2
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(xdut.x1p)={vdd-0.3} v(xdut.x1n)={vdd-0.3}
Vdiff sp cm dc 0 ac 1
Ein sn cm sp cm -1
Rsp sp inp 50
Rsn sn inn 50
Btemp celsius 0 v=temper
Rtemp celsius 0 1meg
Cl1 outp 0 1p
Cl2 outn 0 1p
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
op
write noise_op.raw
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
noise v(outp,outn) vdiff lin 1 70e6 70e6
setplot noise1
let input_noise = inoise_spectrum

* Referred to vdiff, which drives the inputs apart by twice its value, the two
* 50 ohm resistors give 2 x 4kT 50 / 4 = 100 kT.
let source_noise = 100*1.380649e-23*$kelvin
let nf_db = 10*log10(input_noise^2/source_noise)
print nf_db
.endc
.end
