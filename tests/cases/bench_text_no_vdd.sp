Deck preparation case, a core bench reduced to its header

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/tcam_core.spice

.param supply = 1.08
Vcore vcore 0 {supply}
.end
