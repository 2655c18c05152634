Deck preparation case, a core bench reduced to its header

.lib cornerMOSlv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include ../build/spice/tcam_core.spice

.param supply = {vdd}
Vcore vcore 0 {supply}
.end
