* fraction ${k}: f = ${fraction}; delay_${k} to the last fall of icell through f * ion, first_${k} to the first
let thr_${k} = ${fraction} * ion
meas tran delay_${k} trig v(${enable_node}) val=${v_trip} rise=1 targ icell val=$$&thr_${k} fall=last
meas tran first_${k} trig v(${enable_node}) val=${v_trip} rise=1 targ icell val=$$&thr_${k} fall=1
