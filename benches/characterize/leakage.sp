Device table, leakage of the storage devices at the cell's sizes, off currents and the gate current of a conducting pair

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

Vsupply sup 0 {supply}

* OFF DEVICES
* Gate at the source, bulk at its rail and the full supply across the channel. The
* drain current holds the channel, the drain junction and the gate-drain leakage, all
* of which a held cell draws from its supply or a bitline.
Vpull_down pull_down 0 {supply}
Xpull_down pull_down 0 0 0 sg13_lv_nmos w={pull_down_w}u l={pull_down_l}u ng=1
Vpull_up pull_up 0 0
Xpull_up pull_up sup sup sup sg13_lv_pmos w={pull_up_w}u l={pull_up_l}u ng=1
Vaccess access 0 {supply}
Xaccess access 0 0 0 sg13_lv_nmos w={access_w}u l={access_l}u ng=1

* CONDUCTING PAIR
* The other inverter of a held cell conducts with no voltage across its channels, and
* its gates leak to the channel. Each gate has a source of its own.
Vgate_pull_down gate_pull_down 0 {supply}
Xgate_pull_down 0 gate_pull_down 0 0 sg13_lv_nmos w={pull_down_w}u l={pull_down_l}u ng=1
Vgate_pull_up gate_pull_up 0 0
Xgate_pull_up sup gate_pull_up sup sup sg13_lv_pmos w={pull_up_w}u l={pull_up_l}u ng=1

.control
set num_threads=1
option numdgt=7
op
let pull_down_na = -1e9 * i(vpull_down)
let pull_up_na = 1e9 * i(vpull_up)
let access_na = -1e9 * i(vaccess)
let gate_na = -1e9 * i(vgate_pull_down) + 1e9 * i(vgate_pull_up)
echo "storage_leak_pull_down_na = $&pull_down_na"
echo "storage_leak_pull_up_na = $&pull_up_na"
echo "storage_leak_access_na = $&access_na"
echo "storage_leak_gate_na = $&gate_na"
.endc

.end
