* cap_ratio: worst differential nonlinearity over all codes of guard_ring_cap_array_b5_u100_w0p6_g0p6_p0p36

* a 1 V ac drive on the bottom plate, biased at {vdd}; each top plate to ground through its own meter
Vbot bot 0 dc {vdd} ac 1
V0 top0 0 0
V1 top1 0 0
V2 top2 0 0
V3 top3 0 0
V4 top4 0 0

Xdut top0 top1 top2 top3 top4 bot guard_ring_cap_array_b5_u100_w0p6_g0p6_p0p36

.control
ac lin 1 1meg 1meg
let bits = vector(5)
let bits[0] = mag(i(v0))/(2*pi*1e6)
let bits[1] = mag(i(v1))/(2*pi*1e6)
let bits[2] = mag(i(v2))/(2*pi*1e6)
let bits[3] = mag(i(v3))/(2*pi*1e6)
let bits[4] = mag(i(v4))/(2*pi*1e6)
let lsb = (bits[0] + bits[1] + bits[2] + bits[3] + bits[4])/31

* each code's capacitance, then the step to the next code against one LSB
let worst = 0
let previous = 0
let code = 1
while code < 32
  let total = 0
  let bit = 0
  while bit < 5
    let set = floor(code/2^bit) - 2*floor(code/2^(bit+1))
    let total = total + set*bits[bit]
    let bit = bit + 1
  end
  let dnl = (total - previous)/lsb - 1
  if abs(dnl) > abs(worst)
    let worst = dnl
  end
  let previous = total
  let code = code + 1
end
let dnl_lsb = worst
let c_bit4_ff = bits[4]*1e15
let c_lsb_ff = lsb*1e15
print dnl_lsb c_bit4_ff c_lsb_ff
.endc
.end
