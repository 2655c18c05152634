* Storage cell read SNM and write margin, one 6T cell of the ternary CAM

* CORNER, SUPPLY, TEMPERATURE, SEED
.lib cornerMOSlv.lib mos_tt
.param vdd=1.08
.csparam vdd_set={vdd}
.temp 27
.option seed=1

* SIZES
.param pull_down_w=0.40u pull_down_l=0.13u
.param access_w=0.26u access_l=0.13u
.param pull_up_w=0.15u pull_up_l=0.13u

* CELL
* The two inverters keep separate gate nodes (ga, gb) so one set of devices serves
* the open-loop read sweeps and the closed-loop write sweeps.
XPG1 bl wl x 0 sg13_lv_nmos w={access_w} l={access_l} ng=1
XPD1 x ga 0 0 sg13_lv_nmos w={pull_down_w} l={pull_down_l} ng=1
XPU1 x ga vdd vdd sg13_lv_pmos w={pull_up_w} l={pull_up_l} ng=1
XPU2 xb gb vdd vdd sg13_lv_pmos w={pull_up_w} l={pull_up_l} ng=1
XPD2 xb gb 0 0 sg13_lv_nmos w={pull_down_w} l={pull_down_l} ng=1
XPG2 blb wl xb 0 sg13_lv_nmos w={access_w} l={access_l} ng=1

* SUPPLY AND WORDLINE
VDD vdd 0 {vdd}
VWL wl 0 {vdd}

* MODE SELECT
* Exactly one of these is set to 1 by the control block before each sweep.
VROT rot 0 0
VPLAIN plain 0 0
VW1 w1 0 0
VW2 w2 0 0

* SWEEP VARIABLE
VU u 0 0

* GATE DRIVE
* In the rotated read sweep each gate follows its own output shifted by sqrt(2)*u, so
* the sweep walks both transfer curves along lines of slope one. The plain sweep drives
* both gates from u. The write sweeps close the loop, and an offset that fades out by
* u = 0.5 sets the old state before the bitline moves.
BGA ga 0 V = V(rot)*(V(x) - 1.41421356*V(u)) + V(plain)*V(u)
+ + (V(w1) + V(w2))*V(xb) - V(w1)*V(vdd)*max(0, 1 - 2*V(u))
BGB gb 0 V = V(rot)*(V(xb) + 1.41421356*V(u)) + V(plain)*V(u)
+ + (V(w1) + V(w2))*V(x) - V(w2)*V(vdd)*max(0, 1 - 2*V(u))

* BITLINES
* Both are held at vdd for reads. For a write the pulled line falls from vdd at u = 0.5
* to vdd - 1.5 V at u = 2. The sweep goes below ground so that a hard-to-write cell
* still shows a flip point.
BBL bl 0 V = V(vdd) - V(w1)*max(0, V(u) - 0.5)
BBLB blb 0 V = V(vdd) - V(w2)*max(0, V(u) - 0.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = vdd_set
let span = supply/sqrt(2)

* READ, ROTATED AXES
alter vrot dc=1
dc vu -$&span $&span 0.5m
let along_a = (v(x) + v(ga))/sqrt(2)
let along_b = (v(xb) + v(gb))/sqrt(2)
* Points whose gate leaves the supply range are dropped. Past a stable point the two
* curves swap sides, and those points would count as a false lobe.
let inside = (v(ga) ge 0) * (v(ga) le supply) * (v(gb) ge 0) * (v(gb) le supply)
let gap = inside*(along_b - along_a)
let lobe_1 = 1000*vecmax(gap)/sqrt(2)
let lobe_2 = 1000*vecmax(-gap)/sqrt(2)
set lobe_1_mv = "$&lobe_1"
set lobe_2_mv = "$&lobe_2"
alter vrot dc=0

* READ, TRANSFER CURVES
alter vplain dc=1
dc vu 0 $&supply 1m
wrdata butterfly.txt v(x) v(xb)
alter vplain dc=0

* WRITE 0 INTO X
* The write margin is the bitline voltage at which the cell flips. A value above the
* supply means the cell flipped before the bitline moved.
alter vw1 dc=1
dc vu 0 2 1m
meas dc flip_x when v(x)=v(xb) cross=1
let write_x = 1000*(supply + 0.5 - flip_x)
set write_x_mv = "$&write_x"
alter vw1 dc=0

* WRITE 0 INTO XB
alter vw2 dc=1
dc vu 0 2 1m
meas dc flip_xb when v(x)=v(xb) cross=1
let write_xb = 1000*(supply + 0.5 - flip_xb)
set write_xb_mv = "$&write_xb"
alter vw2 dc=0

* RESULTS
let lobe_1 = $lobe_1_mv
let lobe_2 = $lobe_2_mv
let write_x = $write_x_mv
let write_xb = $write_xb_mv
let read_snm = (lobe_1 + lobe_2 - abs(lobe_1 - lobe_2))/2
let write_margin = (write_x + write_xb - abs(write_x - write_xb))/2
echo "read_lobe_1_mv = $&lobe_1"
echo "read_lobe_2_mv = $&lobe_2"
echo "read_snm_mv = $&read_snm"
echo "write_x_mv = $&write_x"
echo "write_xb_mv = $&write_xb"
echo "write_margin_mv = $&write_margin"
.endc

.end
