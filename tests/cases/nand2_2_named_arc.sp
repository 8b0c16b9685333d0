* Named arc: sg13g2_nand2_2 A to Y cell_rise with B=1, slew ${slew} s, load ${load} F
.lib cornerMOSlv.lib mos_tt
.include ${subcircuit}
.temp 25
.option reltol=1e-4

.param vdd=${vdd} slew=${slew} load=${load}
.param dvt_a=${dvt_a} dvt_b=${dvt_b}

* SUPPLIES AND SIDE INPUT
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vb B 0 {vdd}

* Falling driver waveform on A, 20% to 80% in slew, so Y rises
Va A 0 PWL(${edge})

* SHIFT SOURCES
* Each pMOS gate node sits dvt above its driving net, so its |Vt| grows by dvt
VSHIFT_A GA A {dvt_a}
VSHIFT_B GB B {dvt_b}

X1 Y A B VDD VSS GA GB named_nand2_2
Cload Y 0 {load}

.tran ${step} ${stop} 0 ${step}
.meas tran delay TRIG v(A) VAL=${input_threshold} FALL=1 TARG v(Y) VAL=${output_threshold} RISE=1

.control
set num_threads=1
run
quit 0
.endc
.end
