* benchwire trajectory deck: transmission gate (${nfet} and ${pfet} in parallel), gate ${gate},
* input ${in_edge}, transition ${transition} s at the header's slew trip points (full ramp ${ramp} s),
* output load ${load} F to ground; nfet bulk at 0, pfet bulk at the supply
* models: ${model_set}
${models}
.temp ${temp}
.option reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vgn gn 0 ${v_gn}
Vgp gp 0 ${v_gp}
Vin in 0 pwl(0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end})
Xn in gn out vss ${nfet} ${nfet_params}
Xp in gp out vdd ${pfet} ${pfet_params}
Cload out 0 ${load}
${initial}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${stop}
run
wrdata waves.txt ${vectors}
quit
.endc
.end
