* design 4 gain at 70 MHz over the control range
Vdiff inp cm dc 0 ac 0.5
Xdut vdd 0 inp inn outp outn vctl iref vga_stage

* Tie every node to ground through 1 Tohm. Without it ngspice finds no operating
* point at -40 C for some vctl between 0.9 V and 1.1 V, where pair B carries no
* current and its emitters float.
.option rshunt=1e12
.csparam law_start={law_start}
.csparam law_step={law_step}
.csparam law_points={law_points}
.csparam law_coarse_step={law_coarse_step}
.csparam law_coarse_points={law_coarse_points}

.control
* fine steps over the control range, then coarse steps to its end
let index = 0
while index < law_points + law_coarse_points
  if index < law_points
    let control = law_start + index*law_step
  else
    let control = law_start + (law_points - 1)*law_step + (index - law_points + 1)*law_coarse_step
  end
  alter vctl dc = $&control
  ac lin 1 70e6 70e6
  let gain = db(v(outp)-v(outn))
  echo "vctl_$&index = $&control"
  echo "gain_$&index = $&gain"
  destroy all
  let index = index + 1
end
.endc
.end
