* vga_stage Verilog-A model beside the extracted stage, gain at 70 MHz over the control range
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 0.5
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

* The model shares the inputs and the control, and has its own reference and loads.
Iref_model vdd iref_model 10u
Nmodel vdd 0 inp inn outp_model outn_model vctl iref_model vga_stage_model
.model vga_stage_model vga_stage_va
Cl3 outp_model 0 1p
Cl4 outn_model 0 1p

.control
* Compare at both ends of the range and halfway between the fit's knots, where the
* model interpolates. The difference is kept in const, which destroy all leaves.
let largest = 0
foreach control 0.15 0.1625 0.2125 0.2625 0.3125 0.3625 0.4125 0.4625 0.5125 0.5625 0.6125 0.6625 0.7125 0.7625 0.8125 0.8625 0.9125 0.9625 1.0125 1.0625 1.1125 1.1625 1.2
  alter vctl dc = $control
  ac lin 1 70e6 70e6
  let stage = db(v(outp)-v(outn))
  let model = db(v(outp_model)-v(outn_model))
  let difference = abs(model - stage)
  echo "model: vctl $control V, stage $&stage dB, model $&model dB"
  set difference = "$&difference"
  destroy all
  if $difference > largest
    let largest = $difference
  end
end
let gain_error_db = largest
print gain_error_db

* sweep the control for the collector-emitter voltages
dc vctl 0.15 1.2 0.025
write model_dc.raw
.endc
.end
