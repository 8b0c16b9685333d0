* STAVE driver waveform of ${cell} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temperature}
.option reltol=1e-4

* A straight ramp drives a chain of like stages, each node at a fanout of four.
* Every side load drives four more inputs, so that it switches as slowly as a
* loaded gate and its Miller charge reaches the node as it would in a design.
Vdd VDD 0 ${vdd}
Vss VSS 0 0
Vin in 0 PWL(0 0 ${ramp_start} 0 ${ramp_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
${stages}

.control
set num_threads=1
set filetype=binary
save v(${edge}) v(in)
tran ${step} ${stop} 0 ${step}
if $$sim_status <> 0
  echo "STAVE failed point 0: simulation status"
  quit 1
end
write ${raw_dir}/point_0.raw v(${edge}) v(in)
quit 0
.endc
.end
