* Supply, reference, control, input drive and loads of the stage's benches
Vdd vdd 0 {vdd}
* The PTAT reference follows the supply while ngspice steps its sources in the search
* for an operating point, because a reference at full value into an unpowered stage
* sends that search astray. It is exactly 10 uA at 27 C once vdd is at its value.
Biref vdd iref i=10u*(temper+273.15)/300.15*min(1, max(0, v(vdd)/{vdd}))
Vctl vctl 0 1.2
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(xdut.x1p)={vdd-0.3} v(xdut.x1n)={vdd-0.3} v(cm)={vdd-0.04}
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
