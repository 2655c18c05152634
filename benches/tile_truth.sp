Ternary CAM tile truth table, five search cycles on the 2x2 tile

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/tcam_tile.spice

.param supply = {vdd}

* SUPPLIES AND STATIC LINES
Vvdd vdd 0 {supply}
Vbl0 bl0 0 {supply}
Vblb0 blb0 0 {supply}
Vbl1 bl1 0 {supply}
Vblb1 blb1 0 {supply}
Vwlx0 wlx0 0 0
Vwly0 wly0 0 0
Vwlx1 wlx1 0 0
Vwly1 wly1 0 0

xdut bl0 blb0 sl0 slb0 bl1 blb1 sl1 slb1 wlx0 wly0 ml0 wlx1 wly1 ml1 vdd 0 tcam_tile

* MATCH-LINE PRECHARGE
Vpcb pcb 0 pulse({supply} 0 0.05n 20p 20p 0.28n 1n)
Xpre0 ml0 pcb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xpre1 ml1 pcb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* SEARCH LINES
* Each line is driven in exactly one cycle and both lines of a column stay low
* in every other cycle, which masks that column.
*   cycle 1  column 0 searches 0, column 1 masked
*   cycle 2  column 0 searches 1, column 1 masked
*   cycle 3  column 0 masked, column 1 searches 0
*   cycle 4  column 0 masked, column 1 searches 1
*   cycle 5  both columns masked
Vslb0 slb0 0 pulse(0 {supply} 0.45n 20p 20p 0.46n 10n)
Vsl0 sl0 0 pulse(0 {supply} 1.45n 20p 20p 0.46n 10n)
Vslb1 slb1 0 pulse(0 {supply} 2.45n 20p 20p 0.46n 10n)
Vsl1 sl1 0 pulse(0 {supply} 3.45n 20p 20p 0.46n 10n)

* STORED STATES
* word 0: stored 0 in column 0, stored 1 in column 1
* word 1: invalid in column 0, don't care in column 1
* No uic, so the operating point holds these nodes and also reaches nets of an
* extracted netlist.
.ic v(xdut.xc0_0.x)={supply} v(xdut.xc0_0.xb)=0 v(xdut.xc0_0.y)=0 v(xdut.xc0_0.yb)={supply}
.ic v(xdut.xc0_1.x)=0 v(xdut.xc0_1.xb)={supply} v(xdut.xc0_1.y)={supply} v(xdut.xc0_1.yb)=0
.ic v(xdut.xc1_0.x)={supply} v(xdut.xc1_0.xb)=0 v(xdut.xc1_0.y)={supply} v(xdut.xc1_0.yb)=0
.ic v(xdut.xc1_1.x)=0 v(xdut.xc1_1.xb)={supply} v(xdut.xc1_1.y)=0 v(xdut.xc1_1.yb)={supply}

.control
set num_threads=1
tran 10p 5n

* SAMPLES
* Match lines are read 0.35 ns after the search lines rise.
meas tran supply_v find v(vdd) at=0.8n
meas tran ml0_c1 find v(ml0) at=0.8n
meas tran ml1_c1 find v(ml1) at=0.8n
meas tran ml0_c2 find v(ml0) at=1.8n
meas tran ml1_c2 find v(ml1) at=1.8n
meas tran ml0_c3 find v(ml0) at=2.8n
meas tran ml1_c3 find v(ml1) at=2.8n
meas tran ml0_c4 find v(ml0) at=3.8n
meas tran ml1_c4 find v(ml1) at=3.8n
meas tran ml0_c5 find v(ml0) at=4.8n
meas tran ml1_c5 find v(ml1) at=4.8n

* WRONG SIDE OF HALF SUPPLY
let half = supply_v / 2
let errors = 0
let errors = errors + (ml0_c1 lt half) + (ml1_c1 gt half)
let errors = errors + (ml0_c2 gt half) + (ml1_c2 gt half)
let errors = errors + (ml0_c3 gt half) + (ml1_c3 lt half)
let errors = errors + (ml0_c4 lt half) + (ml1_c4 lt half)
let errors = errors + (ml0_c5 lt half) + (ml1_c5 lt half)

* RESULTS
echo "truth begin"
echo "supply = $&supply_v"
echo "ml0_c1 = $&ml0_c1"
echo "ml1_c1 = $&ml1_c1"
echo "ml0_c2 = $&ml0_c2"
echo "ml1_c2 = $&ml1_c2"
echo "ml0_c3 = $&ml0_c3"
echo "ml1_c3 = $&ml1_c3"
echo "ml0_c4 = $&ml0_c4"
echo "ml1_c4 = $&ml1_c4"
echo "ml0_c5 = $&ml0_c5"
echo "ml1_c5 = $&ml1_c5"
echo "cases = 12"
echo "errors = $&errors"
echo "truth end"
.endc

.end
