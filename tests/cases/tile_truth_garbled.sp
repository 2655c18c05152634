Truth bench whose result block holds a line that is not a value

.lib cornerMOSlv.lib mos_tt
.include tcam_tile.spice

.param supply = {vdd}
Vvdd vdd 0 {supply}
Rload vdd 0 1k

.control
op
echo "truth begin"
echo "supply = 1.08"
echo "ml0_c1 high"
echo "truth end"
.endc

.end
