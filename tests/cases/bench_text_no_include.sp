Deck preparation case, a core bench reduced to its header

.lib cornerMOSlv.lib mos_tt

.param supply = {vdd}
Vcore vcore 0 {supply}
.end
