* benchwire disable check: ${cell} ${enable_pin} rise -> ${pin} ${label}, transition ${transition} s
* Criterion: ${pin} held at ${v_hold} V (the rail opposite its driven level, ${data_pin} = ${v_data} V) by the ideal
* source vhold; delay = time from ${enable_pin} crossing ${v_trip} V to the current through vhold (${current}:
* ${current_text}) falling through f times its value before the edge for the last time (below up to the end).
* models: ${model_set}
${models}
.include "${netlist}"
.temp ${temp}
.option reltol=${reltol}
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vdata ${data_node} 0 ${v_data}
* enable ramp: table transition ${transition} s stands for a full swing in ${ramp} s
Ven ${enable_node} 0 pwl(0 0 ${t_start} 0 ${t_end} ${vdd})
Vhold ${out_node} 0 ${v_hold}
Xdut ${dut_nodes} ${cell}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
run
let icell = ${current_expr}
* on-current: its value before the edge (operating point, unchanged until ${t_start} s)
meas tran ion find icell at=${t_on}
* its largest value over the window's tail: each threshold must lie above it (released for good)
meas tran itail max icell from=${t_tail} to=${tstop}
meas tran t_trip when v(${enable_node})=${v_trip} rise=1
${fraction_measures}
quit
.endc
.end
