* STAVE logic states of ${cell} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temperature}
.option reltol=1e-4

Vdd VDD 0 ${vdd}
Vss VSS 0 0
${input_sources}
X1 ${ports} ${cell}

.control
set num_threads=1
${input_levels}
let k = 0
while k < ${vector_count}
${alterparams}
  reset
  op
  if $$sim_status <> 0
    echo "STAVE failed vector $$&k"
    quit 1
  end
${probes}
  let k = k + 1
end
quit 0
.endc
.end
