* vga_stage two-tone input IP3 at maximum gain, 50 ohm reference
.include $ROOT/blocks/vga_stage/bench/common.inc
Vlow inp tone 0 sin(0 0.25m 69meg)
Vhigh tone cm 0 sin(0 0.25m 71meg)
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
* Each tone is 0.5 mV peak between the inputs. The tones, 69 and 71 MHz, and
* their third-order products, 67 and 73 MHz, all fit whole periods into 1 us.
tran 0.05n 1.2u 0 0.05n
write linearity.raw
let out = v(outp)-v(outn)
let a69 = out*sin(2*pi*69e6*time)
let b69 = out*cos(2*pi*69e6*time)
let a67 = out*sin(2*pi*67e6*time)
let b67 = out*cos(2*pi*67e6*time)
let a73 = out*sin(2*pi*73e6*time)
let b73 = out*cos(2*pi*73e6*time)
meas tran s69 integ a69 from=200n to=1.2u
meas tran c69 integ b69 from=200n to=1.2u
meas tran s67 integ a67 from=200n to=1.2u
meas tran c67 integ b67 from=200n to=1.2u
meas tran s73 integ a73 from=200n to=1.2u
meas tran c73 integ b73 from=200n to=1.2u
let tone = 2*sqrt(s69^2 + c69^2)/1u
let lower = 2*sqrt(s67^2 + c67^2)/1u
let upper = 2*sqrt(s73^2 + c73^2)/1u
let products = vector(2)
let products[0] = lower
let products[1] = upper
let product = vecmax(products)

* input power of one tone into 50 ohm, in dBm
let tone_dbm = 10*log10((0.5e-3)^2/2/50/1e-3)
let iip3_dbm = tone_dbm + (db(tone) - db(product))/2
print iip3_dbm
.endc
.end
