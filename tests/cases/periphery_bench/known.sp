Known capacitor charged from the supply through a switch

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

Vvdd vdd 0 {vdd}
Vgate gate 0 pwl(0 0 1n 0 1.01n 1)
Sclose vdd top gate 0 closing
.model closing sw vt=0.5 vh=0.01 ron=10 roff=1e12
Ccap top 0 {cap}f
Rbleed top 0 1g

.control
set num_threads=1
tran 1p 3n
meas tran supply_charge integ i(vvdd) from=0 to=3n
let energy = -1e15*{vdd}*supply_charge
echo "known_energy_fj = $&energy"
echo "known_label = {label}"
.endc

.end
