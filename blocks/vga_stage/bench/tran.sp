* vga_stage gain at 70 MHz from a coherent sine and from .ac, at maximum gain
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 0.5 sin(0 0.5m 70meg)
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
* gain from .ac, for a unit differential input
ac lin 1 70e6 70e6
let gain = db(v(outp)-v(outn))
set gain_ac = "$&gain"

* The sine is 1 mV peak between the inputs. The output is correlated with it over
* 14 whole periods after 7 periods of settling.
tran 0.02n 300n 0 0.02n
write tran.raw
let out = v(outp)-v(outn)
let in_phase = out*sin(2*pi*70e6*time)
let quadrature = out*cos(2*pi*70e6*time)
meas tran sine_part integ in_phase from=100n to=300n
meas tran cosine_part integ quadrature from=100n to=300n
let amplitude = 2*sqrt(sine_part^2 + cosine_part^2)/200n
let gain_tran_db = db(amplitude/1m)
let gain_ac_db = $gain_ac
let gain_delta_db = abs(gain_tran_db - gain_ac_db)
print gain_tran_db gain_ac_db gain_delta_db
.endc
.end
