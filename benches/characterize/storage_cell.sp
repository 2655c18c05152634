Storage leakage check, one 6T storage cell holding a zero with both bitlines at the supply and the wordline low

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

* STORAGE CELL
.subckt storage bl blb wl vdd vss
Xaccess_x bl wl x vss sg13_lv_nmos w={access_w}u l={access_l}u ng=1
Xpull_down_x x xb vss vss sg13_lv_nmos w={pull_down_w}u l={pull_down_l}u ng=1
Xpull_up_x x xb vdd vdd sg13_lv_pmos w={pull_up_w}u l={pull_up_l}u ng=1
Xpull_up_xb xb x vdd vdd sg13_lv_pmos w={pull_up_w}u l={pull_up_l}u ng=1
Xpull_down_xb xb x vss vss sg13_lv_nmos w={pull_down_w}u l={pull_down_l}u ng=1
Xaccess_xb blb wl xb vss sg13_lv_nmos w={access_w}u l={access_l}u ng=1
.ends storage

* DEVICE UNDER TEST
Xcell bl blb wl vdd 0 storage

* SUPPLY, BITLINES AND WORDLINE
Vvdd vdd 0 {supply}
Vbl bl 0 {supply}
Vblb blb 0 {supply}
Vwl wl 0 0

* STATE
* The nodeset starts the operating point in the zero state, and the check refuses a
* cell that has left it.
.nodeset v(xcell.x)=0 v(xcell.xb)={supply}

.control
set num_threads=1
option numdgt=7
op
let supply_na = -1e9 * i(vvdd)
let bitline_na = -1e9 * i(vbl)
let bitline_b_na = -1e9 * i(vblb)
let low = v(xcell.x)
let high = v(xcell.xb)
echo "storage_cell_supply_na = $&supply_na"
echo "storage_cell_bitline_na = $&bitline_na"
echo "storage_cell_bitline_b_na = $&bitline_b_na"
echo "storage_cell_low_v = $&low"
echo "storage_cell_high_v = $&high"
.endc

.end
