* Receiver sg13g2_inv_1 A, ${direction} input edge at slew ${slew} s into ${load} F on Y
.lib cornerMOSlv.lib mos_tt
.include ${subcircuit}
.temp 25
.option reltol=1e-4

.param vdd=${vdd} load=${load}
.param dvt_xp0=${dvt_xp0}

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* Driver edge of decks/driver.toml on A, 20% to 80% in the slew
Va A 0 PWL(${edge})

* SHIFT SOURCES
* The gate of XP0 sits dvt above A, so its |Vt| grows by dvt
VSHIFT_XP0 G_XP0 A {dvt_xp0}

X1 Y A VDD VSS G_XP0 receiver_inv_1
Cload Y 0 {load}

* Charge that Va delivers between the input's own slew thresholds
.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran charge_start when v(a)=${first} ${direction}=1
meas tran charge_stop when v(a)=${last} ${direction}=1
meas tran charge integ i(va) from=$$&charge_start to=$$&charge_stop
quit 0
.endc
.end
