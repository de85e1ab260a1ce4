* vga_stage spot noise figure at 70 MHz and maximum gain, 50 ohm source per side
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 1
Rsp inp dutp 50
Rsn inn dutn 50
Btemp celsius 0 v=temper
Rtemp celsius 0 1meg
Xdut vdd 0 dutp dutn outp outn vctl iref vga_stage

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
