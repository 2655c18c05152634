Mismatch deck with its seed

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.option seed={seed}
.temp {temp}
Vvdd vdd 0 {vdd}

.control
echo "known_label = {size.charge.w}"
.endc

.end
