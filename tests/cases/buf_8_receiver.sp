* Receiver sg13g2_buf_8 A, ${direction} input edge at slew ${slew} s into ${load} F on X
.lib cornerMOSlv.lib mos_tt
.include ${subcircuit}
.temp 25
.option reltol=1e-4

.param vdd=${vdd} load=${load}
.param dvt_xp0=${dvt_xp0} dvt_xp1=${dvt_xp1}

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* Driver edge of decks/driver.toml on A, 20% to 80% in the slew
Va A 0 PWL(${edge})

* SHIFT SOURCES
* The gate of XP0 sits dvt above A and that of the output pMOS XP1 above the inner
* node net1, which the receiver brings out as a port for this source
VSHIFT_XP0 G_XP0 A {dvt_xp0}
VSHIFT_XP1 G_XP1 net1 {dvt_xp1}

X1 X A VDD VSS net1 G_XP0 G_XP1 receiver_buf_8
Cload X 0 {load}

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
