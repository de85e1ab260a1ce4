* Supply, reference, control, input drive and loads of the stage's benches
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*(temper+273.15)/300.15
Vctl vctl 0 1.2
Ecm cm 0 value={(v(outp)+v(outn))/2}
.nodeset v(outp)={vdd-0.04} v(outn)={vdd-0.04} v(xdut.x1p)={vdd-0.3} v(xdut.x1n)={vdd-0.3}
Ein inn cm inp cm -1
Cl1 outp 0 1p
Cl2 outn 0 1p
