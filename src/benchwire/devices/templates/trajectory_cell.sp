* benchwire trajectory deck: ${cell} input ${pin} ${in_edge} (${side}), output ${out_node} ${out_edge}
* input transition ${transition} s at the header's slew trip points (full ramp ${ramp} s), load ${load} F;
* records every node a device of the cell touches (the kit's DC currents there come from separate op decks)
* models: ${model_set}
${models}
.include "${netlist}"
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
${supply_sources}
Vin ${in_node} 0 pwl(0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end})
${side_sources}
Xdut ${dut_nodes} ${cell}
Cload ${out_node} 0 ${load}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* end the run once the output has settled after the ramp; tstop only bounds a run that never does
stop when time > ${t_end} when v(${out_node}) ${settled}
run
wrdata waves.txt ${vectors}
quit
.endc
.end
