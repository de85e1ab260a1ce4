* base-emitter voltage difference of the two sides of a pair at 10 uA each, diode connected
I1 0 c1 10u
I2 0 c2 10u
Vshort1 c1 b1 0
Vshort2 c2 b2 0
Ve e 0 0
Vsub sub 0 0
Xdut c1 c2 b1 b2 e sub CELL
.control
op
let delta_vbe_mv = (v(b1) - v(b2))*1000
print delta_vbe_mv
.endc
.end
