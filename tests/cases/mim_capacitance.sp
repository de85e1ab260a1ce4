* capacitance of a single MIM, from the ac current of a 1 V drive at 1 MHz
Vtop top 0 dc 0 ac 1
Vbot bot 0 0
Xdut top bot CELL
.control
ac lin 1 1meg 1meg
let c_ff = mag(i(vbot))/(2*pi*1e6)*1e15
print c_ff
.endc
.end
