raw_rc_ac: AC analysis of a first-order RC low-pass, for the complex
* raw reader test. H(f) = v(out) / v(in) = 1 / (1 + j 2 pi f R C),
* R = 1 kOhm, C = 1 nF, corner 159.15 kHz.
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set filetype=binary
ac dec 10 1k 10meg
write ac.raw v(out)
quit 0
.endc
.end
