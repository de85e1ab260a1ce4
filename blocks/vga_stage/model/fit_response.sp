* vga_stage response at maximum gain, for the model fit
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 0.5
Vsupply vdd vdd_stage 0
Xdut vdd_stage 0 inp inn outp outn vctl iref vga_stage
Iprobe outn outp dc 0 ac 0
.csparam response_control={response_control}
.csparam probe_frequency={probe_frequency}

.control
* operating point at the maximum-gain end
alter vctl dc = $&response_control
op
let supply_ma = i(vsupply)*1000
let common_mode = (v(outp)+v(outn))/2
let offset_mv = (v(outp)-v(outn))*1000
let iref_v = v(iref)
let iref_ua = (-i(vdd) - i(vsupply))*1e6
print supply_ma common_mode offset_mv iref_v iref_ua

* gain from 1 Hz to 3 GHz, measured as in the ac bench
ac dec 40 1 3g
let gain = db(v(outp)-v(outn))
meas ac gain_70_db find gain at=70e6
meas ac gain_dc_db find gain at=1
let edge = gain_70_db - 3
meas ac f_hp_hz when gain=edge rise=1
meas ac bw_hz when gain=edge fall=last

* differential input admittance at 70 MHz, for a unit input difference
ac lin 1 70e6 70e6
let admittance = -i(vdiff)/(v(inp)-v(inn))
let input_g = real(admittance)
let input_c = imag(admittance)/(2*pi*70e6)
print input_g input_c

* differential output admittance with the input at rest, loads included
alter vdiff acmag = 0
alter iprobe acmag = 1
ac lin 1 $&probe_frequency $&probe_frequency
let admittance = 1/(v(outp)-v(outn))
let output_g = real(admittance)
let output_c = imag(admittance)/(2*pi*probe_frequency)
print output_g output_c
.endc
.end
