* STAVE arc ${arc} of ${cell} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temperature}
.option reltol=1e-4

.param vdd=${vdd} slew=${first_slew} load=${first_load} period=${first_period}
.param ramp={slew/0.6}
.param rise_start=${edge_start}
.param fall_start={rise_start+period}

* Straight input ramp, 20% to 80% in slew; it rises, holds, then falls
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin ${pin} 0 PWL(0 0 {rise_start} 0 {rise_start+ramp} {vdd} {fall_start} {vdd} {fall_start+ramp} 0)
${side_sources}
X1 ${ports} ${cell} ${shifts}
Cload ${output} 0 {load}

.control
set num_threads=1
set filetype=binary
save v(${pin}) v(${output}) i(vin)
* Each list ends in a spare 0, because ngspice cannot index a vector of one value
compose slews values ${slews} 0
compose loads values ${loads} 0
compose periods values ${periods} 0
compose steps values ${steps} 0
compose stops values ${stops} 0
let k = 0
while k < ${points}
  let slew_k = slews[k]
  let load_k = loads[k]
  let period_k = periods[k]
  let step_k = steps[k]
  let stop_k = stops[k]
  alterparam slew = $$&slew_k
  alterparam load = $$&load_k
  alterparam period = $$&period_k
  reset
  echo "STAVE point $$&k"
  tran $$&step_k $$&stop_k 0 $$&step_k
  if $$sim_status <> 0
    echo "STAVE failed point $$&k: simulation status"
    quit 1
  end
  let final_k = time[length(time) - 1]
  if final_k < stop_k * 0.999999
    echo "STAVE failed point $$&k: stopped at $$&final_k of $$&stop_k"
    quit 1
  end
  set point_file = "${raw_dir}/point_$$&k"
  write {$$point_file}.raw v(${pin}) v(${output}) i(vin)
  let k = k + 1
end
quit 0
.endc
.end
