* resistance of the first chain of a resistor array, from 1 V across it
Vdrive a0 0 1
Vend b0 0 0
Vother a1 b1 0
Rother a1 0 1meg
Vsub sub 0 0
Xdut a0 b0 a1 b1 sub CELL
.control
op
let r_chain_ohm = 1/i(vend)
print r_chain_ohm
.endc
.end
