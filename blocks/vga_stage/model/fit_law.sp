* vga_stage gain law at 70 MHz, for the model fit
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 0.5
Vsupply vdd vdd_stage 0
Xdut vdd_stage 0 inp inn outp outn vctl iref vga_stage
.csparam law_start={law_start}
.csparam law_step={law_step}
.csparam law_points={law_points}

.control
* gain at every knot of the control range
let index = 0
while index < law_points
  let control = law_start + index*law_step
  alter vctl dc = $&control
  ac lin 1 70e6 70e6
  let gain = db(v(outp)-v(outn))
  echo "vctl_$&index = $&control"
  echo "gain_db_$&index = $&gain"
  destroy all
  let index = index + 1
end

* supply current, output common mode and offset at the same knots
let law_stop = law_start + (law_points - 1)*law_step + law_step/2
dc vctl $&law_start $&law_stop $&law_step
let supply = i(vsupply)*1000
let common = (v(outp)+v(outn))/2
let offset = (v(outp)-v(outn))*1000
let index = 0
while index < law_points
  let point_supply = supply[index]
  let point_common = common[index]
  let point_offset = offset[index]
  echo "supply_ma_$&index = $&point_supply"
  echo "common_mode_v_$&index = $&point_common"
  echo "offset_mv_$&index = $&point_offset"
  let index = index + 1
end
.endc
.end
