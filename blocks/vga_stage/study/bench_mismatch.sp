* design 4 at both ends of vctl, one mismatch sample
Vdiff inp cm dc 0 ac 0.5
Xdut vdd 0 inp inn outp outn vctl iref vga_stage
.csparam bias={bias}

.csparam vctl_min={vctl_min}

.control
* maximum-gain end
ac lin 1 70e6 70e6
let gain_max_db = db(v(outp)-v(outn))
print gain_max_db

* minimum-gain end, with the tails of sub-stage 1 at that point
alter vctl dc = $&vctl_min
ac lin 1 70e6 70e6
let gain_min_db = db(v(outp)-v(outn))
let tail_b_ua = @n.xdut.xcore.xmsb.nsg13_hv_nmos[ids]*1e6
if bias = 1
  let tail_a_ua = (@n.xdut.xcore.xmta.nsg13_hv_nmos[ids] + @n.xdut.xcore.xmsa.nsg13_hv_nmos[ids])*1e6
else
  let tail_a_ua = @n.xdut.xcore.xmsa.nsg13_hv_nmos[ids]*1e6
end
print gain_min_db tail_a_ua tail_b_ua
.endc
.end
