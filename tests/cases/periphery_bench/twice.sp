Deck that prints one figure twice

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}
Vvdd vdd 0 {vdd}
Rload vdd 0 1k

.control
set num_threads=1
op
echo "known_energy_fj = 1"
echo "known_energy_fj = 2"
echo "known_label = 1"
.endc

.end
