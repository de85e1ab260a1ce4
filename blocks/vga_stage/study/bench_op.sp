* design 4 operating point and large-signal collector-emitter voltages
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vctl vctl 0 {vctl}
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(x1p)={vdd-0.3} v(x1n)={vdd-0.3} v(cm)={vdd-0.04}
Vdiff inp cm 0
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
Xdut vdd 0 inp inn outp outn vctl iref x1p x1n sp sn sp sn design4
.csparam bias={bias}

.control
op
let idd_ma = -i(vdd)*1000
let out_cm_v = (v(outp)+v(outn))/2
let x1_cm_v = (v(x1p)+v(x1n))/2
let e1_v = v(xdut.ea)
let e2_v = v(xdut.e2)
let ei_v = v(xdut.ei)
let vref_v = v(xdut.vref)
let cs_v = v(xdut.cs)
let ea_out_v = v(xdut.eada)
let tail_b_ua = @n.xdut.xmsb.nsg13_hv_nmos[ids]*1e6
let tail_2_ua = @n.xdut.xmt2.nsg13_hv_nmos[ids]*1e6
let tail_i_ua = @n.xdut.xmti.nsg13_hv_nmos[ids]*1e6
let mca_ua = @n.xdut.xmca.nsg13_hv_pmos[ids]*1e6
let margin_2_v = @n.xdut.xmt2.nsg13_hv_nmos[vds] - @n.xdut.xmt2.nsg13_hv_nmos[vdss]
let margin_sa_v = @n.xdut.xmsa.nsg13_hv_nmos[vds] - @n.xdut.xmsa.nsg13_hv_nmos[vdss]
let margin_b_v = @n.xdut.xmsb.nsg13_hv_nmos[vds] - @n.xdut.xmsb.nsg13_hv_nmos[vdss]
let margin_i_v = @n.xdut.xmti.nsg13_hv_nmos[vds] - @n.xdut.xmti.nsg13_hv_nmos[vdss]
let margin_e_v = @n.xdut.xmte.nsg13_hv_nmos[vds] - @n.xdut.xmte.nsg13_hv_nmos[vdss]
let margin_pt_v = @n.xdut.xmpt.nsg13_hv_pmos[vds] - @n.xdut.xmpt.nsg13_hv_pmos[vdss]
print idd_ma out_cm_v x1_cm_v e1_v e2_v ei_v vref_v cs_v ea_out_v
print tail_b_ua tail_2_ua tail_i_ua mca_ua
print margin_2_v margin_sa_v margin_b_v margin_i_v margin_e_v margin_pt_v

* gm/Id of the mirrors that feed sub-stage 1
let gmid_xmr = @n.xdut.xmr.nsg13_hv_nmos[gm]/@n.xdut.xmr.nsg13_hv_nmos[ids]
let gmid_xmcn = @n.xdut.xmcn.nsg13_hv_nmos[gm]/@n.xdut.xmcn.nsg13_hv_nmos[ids]
let gmid_xmp0 = @n.xdut.xmp0.nsg13_hv_pmos[gm]/@n.xdut.xmp0.nsg13_hv_pmos[ids]
let gmid_xmpt = @n.xdut.xmpt.nsg13_hv_pmos[gm]/@n.xdut.xmpt.nsg13_hv_pmos[ids]
let gmid_xmda = @n.xdut.xmda.nsg13_hv_nmos[gm]/@n.xdut.xmda.nsg13_hv_nmos[ids]
let gmid_xmsa = @n.xdut.xmsa.nsg13_hv_nmos[gm]/@n.xdut.xmsa.nsg13_hv_nmos[ids]
let gmid_xmdb = @n.xdut.xmdb.nsg13_hv_nmos[gm]/@n.xdut.xmdb.nsg13_hv_nmos[ids]
let gmid_xmsb = @n.xdut.xmsb.nsg13_hv_nmos[gm]/@n.xdut.xmsb.nsg13_hv_nmos[ids]
print gmid_xmr gmid_xmcn gmid_xmp0 gmid_xmpt gmid_xmda gmid_xmsa gmid_xmdb gmid_xmsb

* Read the devices of the deck's bias branch, because a device that the deck
* does not draw stops ngspice.
if bias = 1
  let tail_a_ua = (@n.xdut.xmta.nsg13_hv_nmos[ids] + @n.xdut.xmsa.nsg13_hv_nmos[ids])*1e6
  let margin_a_v = @n.xdut.xmta.nsg13_hv_nmos[vds] - @n.xdut.xmta.nsg13_hv_nmos[vdss]
  let gmid_xmta = @n.xdut.xmta.nsg13_hv_nmos[gm]/@n.xdut.xmta.nsg13_hv_nmos[ids]
  print tail_a_ua margin_a_v gmid_xmta
else
  let tail_a_ua = @n.xdut.xmsa.nsg13_hv_nmos[ids]*1e6
  let margin_pf_v = @n.xdut.xmpf.nsg13_hv_pmos[vds] - @n.xdut.xmpf.nsg13_hv_pmos[vdss]
  let gmid_xmpf = @n.xdut.xmpf.nsg13_hv_pmos[gm]/@n.xdut.xmpf.nsg13_hv_pmos[ids]
  print tail_a_ua margin_pf_v gmid_xmpf
end

* sweep the input difference far past the linear range
dc Vdiff -0.4 0.4 0.02
let vce_a_v = vecmax(v(x1n) - v(xdut.ea))
let vce_a2_v = vecmax(v(x1p) - v(xdut.ea))
let vce_b_v = vecmax(v(x1p) - v(xdut.eb))
let vce_b2_v = vecmax(v(x1n) - v(xdut.eb))
let vce_c_v = vecmax(v(outn) - v(xdut.e2))
let vce_c2_v = vecmax(v(outp) - v(xdut.e2))
let vce_i_v = vecmax(v(x1p) - v(xdut.ei))
let vce_i2_v = vecmax(v(x1n) - v(xdut.ei))
print vce_a_v vce_a2_v vce_b_v vce_b2_v vce_c_v vce_c2_v vce_i_v vce_i2_v
.endc
.end
