* vga_stage gain at 70 MHz over the control range
.include $ROOT/blocks/vga_stage/bench/common.inc
Vdiff inp cm dc 0 ac 0.5
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

.control
* The loop variables live in the const plot, because destroy all clears the others.
let vc = 0.15
let last = 1.2
let step = 0.05
dowhile vc < last + step/2
  alter vctl dc = $&vc
  ac lin 1 70e6 70e6
  let gain = db(v(outp)-v(outn))
  echo $&const.vc $&gain >> law.data
  destroy all
  let const.vc = const.vc + const.step
end
.endc
.end
