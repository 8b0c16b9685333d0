raw_pwl: PWL source on a resistor divider, for the raw reader test.
* v(a): 0 V until 1 ns, 1.2 V at 2 ns, flat to 4 ns, 0 V at 5 ns.
* Hand-known crossings of 0.6 V: rising 1.5 ns, falling 4.5 ns.
* i(v1) = -v(a) / 2 kOhm (current into the + terminal of v1).
v1 a 0 pwl(0 0 1n 0 2n 1.2 4n 1.2 5n 0)
r1 a b 1k
r2 b 0 1k
.control
set filetype=binary
tran 1p 6n 0 1p
write out.raw v(a) i(v1)
quit 0
.endc
.end
