* one npn13G2 pair with an ideal tail, for the gain-bandwidth bound
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd-0.3}
Vdiff inp cm dc 0 ac 0.5
Ein inn cm inp cm -1
Itail e 0 {i_tail}
XR1 vdd outp 0 rppd w=2u l={l_load}
XR2 vdd outn 0 rppd w=2u l={l_load}
Cl1 outp 0 {c_out}
Cl2 outn 0 {c_out}
XQ1 outn inp e 0 npn13G2 Nx=2
XQ2 outn inp e 0 npn13G2 Nx=2
XQ3 outn inp e 0 npn13G2 Nx=2
XQ4 outn inp e 0 npn13G2 Nx=2
XQ5 outp inn e 0 npn13G2 Nx=2
XQ6 outp inn e 0 npn13G2 Nx=2
XQ7 outp inn e 0 npn13G2 Nx=2
XQ8 outp inn e 0 npn13G2 Nx=2

.control
ac dec 40 1meg 3g
let gain = db(v(outp)-v(outn))
meas ac gain_70_db find gain at=70e6
let edge = gain_70_db - 3
meas ac bw_hz when gain=edge fall=last
let bw_mhz = bw_hz/1e6
print gain_70_db bw_mhz
.endc
.end
