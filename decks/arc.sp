* STAVE arc ${arc} of ${cell} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temperature}
.option reltol=1e-4

.param vdd=${vdd} slew=${first_slew} load=${first_load} vfrom=0 vto=${vdd}

* Driver waveform, scaled by the slew, from rail vfrom to rail vto. It is a
* behavioural source, since each corner of a PWL source would cut ngspice's step.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Bdrive drive 0 V = {vfrom} + ({vto} - {vfrom}) * pwl(${edge})
Vin ${pin} drive 0

* Marks on a source that drives nothing, spread over the input edge and set close
* wherever a node of the cell moves. ngspice steps onto each corner and shortens its
* step after it, which resolves the edge. The control block sets the corners of
* every edge after the reset, which would clear them.
Vwindow window 0 PWL(0 0 1 1)
Rwindow window 0 1meg
${side_sources}
X1 ${ports} ${cell} ${shifts}
Cload ${output} 0 {load}

.control
set num_threads=1
set filetype=binary
set appendwrite
* Each list ends in a spare 0, because ngspice cannot index a vector of one value
compose slews values ${slews} 0
compose loads values ${loads} 0
compose ends values ${ends} 0
compose rise_steps values ${rise_steps} 0
compose rise_stops values ${rise_stops} 0
compose fall_steps values ${fall_steps} 0
compose fall_stops values ${fall_stops} 0
compose rise_firsts values ${rise_firsts} 0
compose rise_segments values ${rise_segments} 0
compose rise_window_starts values ${rise_window_starts} 0
compose rise_marks values ${rise_marks} 0
compose fall_firsts values ${fall_firsts} 0
compose fall_segments values ${fall_segments} 0
compose fall_window_starts values ${fall_window_starts} 0
compose fall_marks values ${fall_marks} 0
compose rise_window_ends values ${rise_window_ends} 0
compose fall_window_ends values ${fall_window_ends} 0
${window_lists}
if length(spacings) <> ${segments} + 1
  echo "STAVE failed point 0: the deck holds $$&length(spacings) spacings of marks, not ${segments} and a spare"
  quit 1
end
let k = 0
while k < ${points}
  let slew_k = slews[k]
  let load_k = loads[k]
  let end_k = ends[k]
  alterparam slew = $$&slew_k
  alterparam load = $$&load_k
  set point_file = "${raw_dir}/point_$$&k"

* Each edge starts from its own operating point and ends once the input edge is
* over and the output is within 1% of its rail; the stop time is only a backstop
  alterparam vfrom = 0
  alterparam vto = ${vdd}
  reset
  let step_k = rise_steps[k]
  let stop_k = rise_stops[k]
  let first_k = rise_firsts[k]
  let last_k = first_k + rise_segments[k]
  let entry_k = vector(2 * rise_marks[k] + 2)
  let start_k = rise_window_starts[k]
* Mark m of the window lies at its start plus every spacing times the intervals
* of its segment before m; the PWL entries alternate time and level
  let mark_k = floor(entry_k / 2)
  let at_k = start_k + 0 * mark_k
  let segment_k = first_k
  while segment_k < last_k
    let past_k = mark_k - offsets[segment_k]
    let past_k = (past_k + abs(past_k)) / 2
    let over_k = counts[segment_k] - past_k
    let past_k = counts[segment_k] - (over_k + abs(over_k)) / 2
    let at_k = at_k + spacings[segment_k] * past_k
    let segment_k = segment_k + 1
  end
  let odd_k = entry_k - 2 * mark_k
  let corners_k = (1 - odd_k) * at_k + odd_k * (mark_k - 2 * floor(mark_k / 2))
* A garbled list gives marks that end elsewhere, which fails the point
  let mark_end_k = at_k[length(at_k) - 1]
  let window_end_k = rise_window_ends[k]
  if abs(mark_end_k - window_end_k) > 1e-6 * window_end_k
    echo "STAVE failed point $$&k: rise edge at slew $$&slew_k s, load $$&load_k F, marks end at $$&mark_end_k s, not $$&window_end_k s"
    quit 1
  end
  alter @vwindow[pwl] = corners_k
  save ${saved}
  stop when time > $$&end_k when v(${output}) ${rise_arrives}
  echo "STAVE point $$&k rise"
  tran $$&step_k $$&stop_k 0 $$&step_k
  if $$sim_status <> 0
    echo "STAVE failed point $$&k: rise edge at slew $$&slew_k s, load $$&load_k F, simulation status"
    quit 1
  end
  let final_k = time[length(time) - 1]
  if final_k >= stop_k * 0.999999
    echo "STAVE failed point $$&k: rise edge at slew $$&slew_k s, load $$&load_k F, output not at its rail by $$&stop_k s"
    quit 1
  end
  write {$$point_file}.raw ${saved}
  delete all

  alterparam vfrom = ${vdd}
  alterparam vto = 0
  reset
  let step_k = fall_steps[k]
  let stop_k = fall_stops[k]
  let first_k = fall_firsts[k]
  let last_k = first_k + fall_segments[k]
  let entry_k = vector(2 * fall_marks[k] + 2)
  let start_k = fall_window_starts[k]
* Mark m of the window lies at its start plus every spacing times the intervals
* of its segment before m; the PWL entries alternate time and level
  let mark_k = floor(entry_k / 2)
  let at_k = start_k + 0 * mark_k
  let segment_k = first_k
  while segment_k < last_k
    let past_k = mark_k - offsets[segment_k]
    let past_k = (past_k + abs(past_k)) / 2
    let over_k = counts[segment_k] - past_k
    let past_k = counts[segment_k] - (over_k + abs(over_k)) / 2
    let at_k = at_k + spacings[segment_k] * past_k
    let segment_k = segment_k + 1
  end
  let odd_k = entry_k - 2 * mark_k
  let corners_k = (1 - odd_k) * at_k + odd_k * (mark_k - 2 * floor(mark_k / 2))
* A garbled list gives marks that end elsewhere, which fails the point
  let mark_end_k = at_k[length(at_k) - 1]
  let window_end_k = fall_window_ends[k]
  if abs(mark_end_k - window_end_k) > 1e-6 * window_end_k
    echo "STAVE failed point $$&k: fall edge at slew $$&slew_k s, load $$&load_k F, marks end at $$&mark_end_k s, not $$&window_end_k s"
    quit 1
  end
  alter @vwindow[pwl] = corners_k
  save ${saved}
  stop when time > $$&end_k when v(${output}) ${fall_arrives}
  echo "STAVE point $$&k fall"
  tran $$&step_k $$&stop_k 0 $$&step_k
  if $$sim_status <> 0
    echo "STAVE failed point $$&k: fall edge at slew $$&slew_k s, load $$&load_k F, simulation status"
    quit 1
  end
  let final_k = time[length(time) - 1]
  if final_k >= stop_k * 0.999999
    echo "STAVE failed point $$&k: fall edge at slew $$&slew_k s, load $$&load_k F, output not at its rail by $$&stop_k s"
    quit 1
  end
  write {$$point_file}.raw ${saved}
  delete all

  let k = k + 1
end
quit 0
.endc
.end
