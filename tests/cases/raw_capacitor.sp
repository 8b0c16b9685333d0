raw_capacitor: a plain 10 fF capacitor driven straight from a ramp source.
* The charge moved on each edge is C * 1.2 V = 12 fC.
* i(v1) is the current into the + terminal of v1, so on the rising edge
* i(v1) = -C dV/dt = -10 fF * 1.2 V / 0.1 ns = -120 uA, whose integral over
* the edge is -12 fC; on the falling edge it is +120 uA and +12 fC.
v1 a 0 pwl(0 0 1n 0 1.1n 1.2 3n 1.2 3.1n 0)
c1 a 0 10f
.control
set filetype=binary
tran 1p 4n 0 1p
write cap.raw v(a) i(v1)
quit 0
.endc
.end
