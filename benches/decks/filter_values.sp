* loop filter values: R1 and R3 from DC, the capacitors from a 1 MHz AC run
.include header.spice
.include cells.spice

Xf in out c1 0 loop_filter
Vin in 0 dc 0.6 ac 1
Vc1 c1 0 dc 0.5 ac 1
Vout out 0 dc 0.6 ac 1

.control
op
let r1 = 0.1 / abs(i(vc1))
print r1
alter vout dc=0.5
alter vc1 dc=0.6
op
let r3 = 0.1 / abs(i(vout))
print r3
ac lin 1 1e6 1e6
let c2 = -imag(i(vin)) / (2 * pi * 1e6)
let c1 = -imag(i(vc1)) / (2 * pi * 1e6)
let c3 = -imag(i(vout)) / (2 * pi * 1e6)
print c1 c2 c3
.endc
.end
