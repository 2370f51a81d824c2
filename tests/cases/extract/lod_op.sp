* benchwire test: on-currents of one nfet and one pfet at |Vgs| = |Vds| = VDD (${label})
* models: ${model_set}
${models}
.temp ${temp}
Vdn dn 0 ${vdd}
Vgn gn 0 ${vdd}
Vdp dp 0 0
Vgp gp 0 0
Vbp bp 0 ${vdd}
XN dn gn 0 0 ${nfet}
XP dp gp bp bp ${pfet}
.control
set num_threads=1
op
let idn = -i(vdn)
print idn
let idp = i(vdp)
print idp
quit
.endc
.end
