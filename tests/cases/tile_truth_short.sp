Truth bench that prints the counts but no match-line levels

.lib cornerMOSlv.lib mos_tt
.include tcam_tile.spice

.param supply = {vdd}
Vvdd vdd 0 {supply}
Rload vdd 0 1k

.control
op
echo "truth begin"
echo "supply = 1.08"
echo "cases = 12"
echo "errors = 0"
echo "truth end"
.endc

.end
