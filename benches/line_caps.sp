Ternary CAM core line capacitances, rising search line, matching match line and dummy line of the 16x16 core

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/tcam_core.spice

.param supply = {vdd}
.param ml_swing = 0.3

* SUPPLIES AND STATIC LINES
* The core's supply net is vcore and never vdd; the cell notes, section Tiles,
* say why.
* Bitlines are held high and wordlines low, so the storage stays as set below.
Vcore vcore 0 {supply}
Vbl bl 0 {supply}
Vwl wl 0 0
Von on 0 {supply}

* SEARCH LINES
* Column 0 searches 0 until 0.2 ns and 1 from 1.2 ns. Columns 1 to 15 sit at
* their search bits on the shared nodes on and 0.
Vsl0 sl0 0 pwl(0 0 0.2n 0 1.2n {supply})
Vslb0 slb0 0 pwl(0 {supply} 0.2n {supply} 1.2n 0)

* MATCH LINES
* ML0 and DML ramp together after the search lines have settled, and every
* other match line is tied to ground.
Vml0 ml0 0 pwl(0 0 1.5n 0 2.5n {ml_swing})
Vdml dml 0 pwl(0 0 1.5n 0 2.5n {ml_swing})

* ARRAY CORE
* Search word, column 0 to 15, while the match lines ramp: 1011 0010 1001 1100
xdut
+ bl bl sl0 slb0  bl bl 0 on  bl bl on 0  bl bl on 0
+ bl bl 0 on  bl bl 0 on  bl bl on 0  bl bl 0 on
+ bl bl on 0  bl bl 0 on  bl bl 0 on  bl bl on 0
+ bl bl on 0  bl bl on 0  bl bl 0 on  bl bl 0 on
+ wl wl ml0  wl wl 0  wl wl 0  wl wl 0
+ wl wl 0  wl wl 0  wl wl 0  wl wl 0
+ wl wl 0  wl wl 0  wl wl 0  wl wl 0
+ wl wl 0  wl wl 0  wl wl 0  wl wl 0
+ dml vcore 0 tcam_core

* STORED WORDS
* Even words store the search word above and odd words its complement, so word
* 0 matches and every column holds 0s and 1s in both stacks. A stored 1 is
* X low and Y high. No uic, so the operating point holds these nodes and also
* reaches nets of an extracted netlist.
.ic v(xdut.xc0_0.x)=0 v(xdut.xc0_0.xb)={supply} v(xdut.xc0_0.y)={supply} v(xdut.xc0_0.yb)=0
.ic v(xdut.xc0_1.x)={supply} v(xdut.xc0_1.xb)=0 v(xdut.xc0_1.y)=0 v(xdut.xc0_1.yb)={supply}
.ic v(xdut.xc0_2.x)=0 v(xdut.xc0_2.xb)={supply} v(xdut.xc0_2.y)={supply} v(xdut.xc0_2.yb)=0
.ic v(xdut.xc0_3.x)=0 v(xdut.xc0_3.xb)={supply} v(xdut.xc0_3.y)={supply} v(xdut.xc0_3.yb)=0
.ic v(xdut.xc0_4.x)={supply} v(xdut.xc0_4.xb)=0 v(xdut.xc0_4.y)=0 v(xdut.xc0_4.yb)={supply}
.ic v(xdut.xc0_5.x)={supply} v(xdut.xc0_5.xb)=0 v(xdut.xc0_5.y)=0 v(xdut.xc0_5.yb)={supply}
.ic v(xdut.xc0_6.x)=0 v(xdut.xc0_6.xb)={supply} v(xdut.xc0_6.y)={supply} v(xdut.xc0_6.yb)=0
.ic v(xdut.xc0_7.x)={supply} v(xdut.xc0_7.xb)=0 v(xdut.xc0_7.y)=0 v(xdut.xc0_7.yb)={supply}
.ic v(xdut.xc0_8.x)=0 v(xdut.xc0_8.xb)={supply} v(xdut.xc0_8.y)={supply} v(xdut.xc0_8.yb)=0
.ic v(xdut.xc0_9.x)={supply} v(xdut.xc0_9.xb)=0 v(xdut.xc0_9.y)=0 v(xdut.xc0_9.yb)={supply}
.ic v(xdut.xc0_10.x)={supply} v(xdut.xc0_10.xb)=0 v(xdut.xc0_10.y)=0 v(xdut.xc0_10.yb)={supply}
.ic v(xdut.xc0_11.x)=0 v(xdut.xc0_11.xb)={supply} v(xdut.xc0_11.y)={supply} v(xdut.xc0_11.yb)=0
.ic v(xdut.xc0_12.x)=0 v(xdut.xc0_12.xb)={supply} v(xdut.xc0_12.y)={supply} v(xdut.xc0_12.yb)=0
.ic v(xdut.xc0_13.x)=0 v(xdut.xc0_13.xb)={supply} v(xdut.xc0_13.y)={supply} v(xdut.xc0_13.yb)=0
.ic v(xdut.xc0_14.x)={supply} v(xdut.xc0_14.xb)=0 v(xdut.xc0_14.y)=0 v(xdut.xc0_14.yb)={supply}
.ic v(xdut.xc0_15.x)={supply} v(xdut.xc0_15.xb)=0 v(xdut.xc0_15.y)=0 v(xdut.xc0_15.yb)={supply}
.ic v(xdut.xc1_0.x)={supply} v(xdut.xc1_0.xb)=0 v(xdut.xc1_0.y)=0 v(xdut.xc1_0.yb)={supply}
.ic v(xdut.xc1_1.x)=0 v(xdut.xc1_1.xb)={supply} v(xdut.xc1_1.y)={supply} v(xdut.xc1_1.yb)=0
.ic v(xdut.xc1_2.x)={supply} v(xdut.xc1_2.xb)=0 v(xdut.xc1_2.y)=0 v(xdut.xc1_2.yb)={supply}
.ic v(xdut.xc1_3.x)={supply} v(xdut.xc1_3.xb)=0 v(xdut.xc1_3.y)=0 v(xdut.xc1_3.yb)={supply}
.ic v(xdut.xc1_4.x)=0 v(xdut.xc1_4.xb)={supply} v(xdut.xc1_4.y)={supply} v(xdut.xc1_4.yb)=0
.ic v(xdut.xc1_5.x)=0 v(xdut.xc1_5.xb)={supply} v(xdut.xc1_5.y)={supply} v(xdut.xc1_5.yb)=0
.ic v(xdut.xc1_6.x)={supply} v(xdut.xc1_6.xb)=0 v(xdut.xc1_6.y)=0 v(xdut.xc1_6.yb)={supply}
.ic v(xdut.xc1_7.x)=0 v(xdut.xc1_7.xb)={supply} v(xdut.xc1_7.y)={supply} v(xdut.xc1_7.yb)=0
.ic v(xdut.xc1_8.x)={supply} v(xdut.xc1_8.xb)=0 v(xdut.xc1_8.y)=0 v(xdut.xc1_8.yb)={supply}
.ic v(xdut.xc1_9.x)=0 v(xdut.xc1_9.xb)={supply} v(xdut.xc1_9.y)={supply} v(xdut.xc1_9.yb)=0
.ic v(xdut.xc1_10.x)=0 v(xdut.xc1_10.xb)={supply} v(xdut.xc1_10.y)={supply} v(xdut.xc1_10.yb)=0
.ic v(xdut.xc1_11.x)={supply} v(xdut.xc1_11.xb)=0 v(xdut.xc1_11.y)=0 v(xdut.xc1_11.yb)={supply}
.ic v(xdut.xc1_12.x)={supply} v(xdut.xc1_12.xb)=0 v(xdut.xc1_12.y)=0 v(xdut.xc1_12.yb)={supply}
.ic v(xdut.xc1_13.x)={supply} v(xdut.xc1_13.xb)=0 v(xdut.xc1_13.y)=0 v(xdut.xc1_13.yb)={supply}
.ic v(xdut.xc1_14.x)=0 v(xdut.xc1_14.xb)={supply} v(xdut.xc1_14.y)={supply} v(xdut.xc1_14.yb)=0
.ic v(xdut.xc1_15.x)=0 v(xdut.xc1_15.xb)={supply} v(xdut.xc1_15.y)={supply} v(xdut.xc1_15.yb)=0
.ic v(xdut.xc2_0.x)=0 v(xdut.xc2_0.xb)={supply} v(xdut.xc2_0.y)={supply} v(xdut.xc2_0.yb)=0
.ic v(xdut.xc2_1.x)={supply} v(xdut.xc2_1.xb)=0 v(xdut.xc2_1.y)=0 v(xdut.xc2_1.yb)={supply}
.ic v(xdut.xc2_2.x)=0 v(xdut.xc2_2.xb)={supply} v(xdut.xc2_2.y)={supply} v(xdut.xc2_2.yb)=0
.ic v(xdut.xc2_3.x)=0 v(xdut.xc2_3.xb)={supply} v(xdut.xc2_3.y)={supply} v(xdut.xc2_3.yb)=0
.ic v(xdut.xc2_4.x)={supply} v(xdut.xc2_4.xb)=0 v(xdut.xc2_4.y)=0 v(xdut.xc2_4.yb)={supply}
.ic v(xdut.xc2_5.x)={supply} v(xdut.xc2_5.xb)=0 v(xdut.xc2_5.y)=0 v(xdut.xc2_5.yb)={supply}
.ic v(xdut.xc2_6.x)=0 v(xdut.xc2_6.xb)={supply} v(xdut.xc2_6.y)={supply} v(xdut.xc2_6.yb)=0
.ic v(xdut.xc2_7.x)={supply} v(xdut.xc2_7.xb)=0 v(xdut.xc2_7.y)=0 v(xdut.xc2_7.yb)={supply}
.ic v(xdut.xc2_8.x)=0 v(xdut.xc2_8.xb)={supply} v(xdut.xc2_8.y)={supply} v(xdut.xc2_8.yb)=0
.ic v(xdut.xc2_9.x)={supply} v(xdut.xc2_9.xb)=0 v(xdut.xc2_9.y)=0 v(xdut.xc2_9.yb)={supply}
.ic v(xdut.xc2_10.x)={supply} v(xdut.xc2_10.xb)=0 v(xdut.xc2_10.y)=0 v(xdut.xc2_10.yb)={supply}
.ic v(xdut.xc2_11.x)=0 v(xdut.xc2_11.xb)={supply} v(xdut.xc2_11.y)={supply} v(xdut.xc2_11.yb)=0
.ic v(xdut.xc2_12.x)=0 v(xdut.xc2_12.xb)={supply} v(xdut.xc2_12.y)={supply} v(xdut.xc2_12.yb)=0
.ic v(xdut.xc2_13.x)=0 v(xdut.xc2_13.xb)={supply} v(xdut.xc2_13.y)={supply} v(xdut.xc2_13.yb)=0
.ic v(xdut.xc2_14.x)={supply} v(xdut.xc2_14.xb)=0 v(xdut.xc2_14.y)=0 v(xdut.xc2_14.yb)={supply}
.ic v(xdut.xc2_15.x)={supply} v(xdut.xc2_15.xb)=0 v(xdut.xc2_15.y)=0 v(xdut.xc2_15.yb)={supply}
.ic v(xdut.xc3_0.x)={supply} v(xdut.xc3_0.xb)=0 v(xdut.xc3_0.y)=0 v(xdut.xc3_0.yb)={supply}
.ic v(xdut.xc3_1.x)=0 v(xdut.xc3_1.xb)={supply} v(xdut.xc3_1.y)={supply} v(xdut.xc3_1.yb)=0
.ic v(xdut.xc3_2.x)={supply} v(xdut.xc3_2.xb)=0 v(xdut.xc3_2.y)=0 v(xdut.xc3_2.yb)={supply}
.ic v(xdut.xc3_3.x)={supply} v(xdut.xc3_3.xb)=0 v(xdut.xc3_3.y)=0 v(xdut.xc3_3.yb)={supply}
.ic v(xdut.xc3_4.x)=0 v(xdut.xc3_4.xb)={supply} v(xdut.xc3_4.y)={supply} v(xdut.xc3_4.yb)=0
.ic v(xdut.xc3_5.x)=0 v(xdut.xc3_5.xb)={supply} v(xdut.xc3_5.y)={supply} v(xdut.xc3_5.yb)=0
.ic v(xdut.xc3_6.x)={supply} v(xdut.xc3_6.xb)=0 v(xdut.xc3_6.y)=0 v(xdut.xc3_6.yb)={supply}
.ic v(xdut.xc3_7.x)=0 v(xdut.xc3_7.xb)={supply} v(xdut.xc3_7.y)={supply} v(xdut.xc3_7.yb)=0
.ic v(xdut.xc3_8.x)={supply} v(xdut.xc3_8.xb)=0 v(xdut.xc3_8.y)=0 v(xdut.xc3_8.yb)={supply}
.ic v(xdut.xc3_9.x)=0 v(xdut.xc3_9.xb)={supply} v(xdut.xc3_9.y)={supply} v(xdut.xc3_9.yb)=0
.ic v(xdut.xc3_10.x)=0 v(xdut.xc3_10.xb)={supply} v(xdut.xc3_10.y)={supply} v(xdut.xc3_10.yb)=0
.ic v(xdut.xc3_11.x)={supply} v(xdut.xc3_11.xb)=0 v(xdut.xc3_11.y)=0 v(xdut.xc3_11.yb)={supply}
.ic v(xdut.xc3_12.x)={supply} v(xdut.xc3_12.xb)=0 v(xdut.xc3_12.y)=0 v(xdut.xc3_12.yb)={supply}
.ic v(xdut.xc3_13.x)={supply} v(xdut.xc3_13.xb)=0 v(xdut.xc3_13.y)=0 v(xdut.xc3_13.yb)={supply}
.ic v(xdut.xc3_14.x)=0 v(xdut.xc3_14.xb)={supply} v(xdut.xc3_14.y)={supply} v(xdut.xc3_14.yb)=0
.ic v(xdut.xc3_15.x)=0 v(xdut.xc3_15.xb)={supply} v(xdut.xc3_15.y)={supply} v(xdut.xc3_15.yb)=0
.ic v(xdut.xc4_0.x)=0 v(xdut.xc4_0.xb)={supply} v(xdut.xc4_0.y)={supply} v(xdut.xc4_0.yb)=0
.ic v(xdut.xc4_1.x)={supply} v(xdut.xc4_1.xb)=0 v(xdut.xc4_1.y)=0 v(xdut.xc4_1.yb)={supply}
.ic v(xdut.xc4_2.x)=0 v(xdut.xc4_2.xb)={supply} v(xdut.xc4_2.y)={supply} v(xdut.xc4_2.yb)=0
.ic v(xdut.xc4_3.x)=0 v(xdut.xc4_3.xb)={supply} v(xdut.xc4_3.y)={supply} v(xdut.xc4_3.yb)=0
.ic v(xdut.xc4_4.x)={supply} v(xdut.xc4_4.xb)=0 v(xdut.xc4_4.y)=0 v(xdut.xc4_4.yb)={supply}
.ic v(xdut.xc4_5.x)={supply} v(xdut.xc4_5.xb)=0 v(xdut.xc4_5.y)=0 v(xdut.xc4_5.yb)={supply}
.ic v(xdut.xc4_6.x)=0 v(xdut.xc4_6.xb)={supply} v(xdut.xc4_6.y)={supply} v(xdut.xc4_6.yb)=0
.ic v(xdut.xc4_7.x)={supply} v(xdut.xc4_7.xb)=0 v(xdut.xc4_7.y)=0 v(xdut.xc4_7.yb)={supply}
.ic v(xdut.xc4_8.x)=0 v(xdut.xc4_8.xb)={supply} v(xdut.xc4_8.y)={supply} v(xdut.xc4_8.yb)=0
.ic v(xdut.xc4_9.x)={supply} v(xdut.xc4_9.xb)=0 v(xdut.xc4_9.y)=0 v(xdut.xc4_9.yb)={supply}
.ic v(xdut.xc4_10.x)={supply} v(xdut.xc4_10.xb)=0 v(xdut.xc4_10.y)=0 v(xdut.xc4_10.yb)={supply}
.ic v(xdut.xc4_11.x)=0 v(xdut.xc4_11.xb)={supply} v(xdut.xc4_11.y)={supply} v(xdut.xc4_11.yb)=0
.ic v(xdut.xc4_12.x)=0 v(xdut.xc4_12.xb)={supply} v(xdut.xc4_12.y)={supply} v(xdut.xc4_12.yb)=0
.ic v(xdut.xc4_13.x)=0 v(xdut.xc4_13.xb)={supply} v(xdut.xc4_13.y)={supply} v(xdut.xc4_13.yb)=0
.ic v(xdut.xc4_14.x)={supply} v(xdut.xc4_14.xb)=0 v(xdut.xc4_14.y)=0 v(xdut.xc4_14.yb)={supply}
.ic v(xdut.xc4_15.x)={supply} v(xdut.xc4_15.xb)=0 v(xdut.xc4_15.y)=0 v(xdut.xc4_15.yb)={supply}
.ic v(xdut.xc5_0.x)={supply} v(xdut.xc5_0.xb)=0 v(xdut.xc5_0.y)=0 v(xdut.xc5_0.yb)={supply}
.ic v(xdut.xc5_1.x)=0 v(xdut.xc5_1.xb)={supply} v(xdut.xc5_1.y)={supply} v(xdut.xc5_1.yb)=0
.ic v(xdut.xc5_2.x)={supply} v(xdut.xc5_2.xb)=0 v(xdut.xc5_2.y)=0 v(xdut.xc5_2.yb)={supply}
.ic v(xdut.xc5_3.x)={supply} v(xdut.xc5_3.xb)=0 v(xdut.xc5_3.y)=0 v(xdut.xc5_3.yb)={supply}
.ic v(xdut.xc5_4.x)=0 v(xdut.xc5_4.xb)={supply} v(xdut.xc5_4.y)={supply} v(xdut.xc5_4.yb)=0
.ic v(xdut.xc5_5.x)=0 v(xdut.xc5_5.xb)={supply} v(xdut.xc5_5.y)={supply} v(xdut.xc5_5.yb)=0
.ic v(xdut.xc5_6.x)={supply} v(xdut.xc5_6.xb)=0 v(xdut.xc5_6.y)=0 v(xdut.xc5_6.yb)={supply}
.ic v(xdut.xc5_7.x)=0 v(xdut.xc5_7.xb)={supply} v(xdut.xc5_7.y)={supply} v(xdut.xc5_7.yb)=0
.ic v(xdut.xc5_8.x)={supply} v(xdut.xc5_8.xb)=0 v(xdut.xc5_8.y)=0 v(xdut.xc5_8.yb)={supply}
.ic v(xdut.xc5_9.x)=0 v(xdut.xc5_9.xb)={supply} v(xdut.xc5_9.y)={supply} v(xdut.xc5_9.yb)=0
.ic v(xdut.xc5_10.x)=0 v(xdut.xc5_10.xb)={supply} v(xdut.xc5_10.y)={supply} v(xdut.xc5_10.yb)=0
.ic v(xdut.xc5_11.x)={supply} v(xdut.xc5_11.xb)=0 v(xdut.xc5_11.y)=0 v(xdut.xc5_11.yb)={supply}
.ic v(xdut.xc5_12.x)={supply} v(xdut.xc5_12.xb)=0 v(xdut.xc5_12.y)=0 v(xdut.xc5_12.yb)={supply}
.ic v(xdut.xc5_13.x)={supply} v(xdut.xc5_13.xb)=0 v(xdut.xc5_13.y)=0 v(xdut.xc5_13.yb)={supply}
.ic v(xdut.xc5_14.x)=0 v(xdut.xc5_14.xb)={supply} v(xdut.xc5_14.y)={supply} v(xdut.xc5_14.yb)=0
.ic v(xdut.xc5_15.x)=0 v(xdut.xc5_15.xb)={supply} v(xdut.xc5_15.y)={supply} v(xdut.xc5_15.yb)=0
.ic v(xdut.xc6_0.x)=0 v(xdut.xc6_0.xb)={supply} v(xdut.xc6_0.y)={supply} v(xdut.xc6_0.yb)=0
.ic v(xdut.xc6_1.x)={supply} v(xdut.xc6_1.xb)=0 v(xdut.xc6_1.y)=0 v(xdut.xc6_1.yb)={supply}
.ic v(xdut.xc6_2.x)=0 v(xdut.xc6_2.xb)={supply} v(xdut.xc6_2.y)={supply} v(xdut.xc6_2.yb)=0
.ic v(xdut.xc6_3.x)=0 v(xdut.xc6_3.xb)={supply} v(xdut.xc6_3.y)={supply} v(xdut.xc6_3.yb)=0
.ic v(xdut.xc6_4.x)={supply} v(xdut.xc6_4.xb)=0 v(xdut.xc6_4.y)=0 v(xdut.xc6_4.yb)={supply}
.ic v(xdut.xc6_5.x)={supply} v(xdut.xc6_5.xb)=0 v(xdut.xc6_5.y)=0 v(xdut.xc6_5.yb)={supply}
.ic v(xdut.xc6_6.x)=0 v(xdut.xc6_6.xb)={supply} v(xdut.xc6_6.y)={supply} v(xdut.xc6_6.yb)=0
.ic v(xdut.xc6_7.x)={supply} v(xdut.xc6_7.xb)=0 v(xdut.xc6_7.y)=0 v(xdut.xc6_7.yb)={supply}
.ic v(xdut.xc6_8.x)=0 v(xdut.xc6_8.xb)={supply} v(xdut.xc6_8.y)={supply} v(xdut.xc6_8.yb)=0
.ic v(xdut.xc6_9.x)={supply} v(xdut.xc6_9.xb)=0 v(xdut.xc6_9.y)=0 v(xdut.xc6_9.yb)={supply}
.ic v(xdut.xc6_10.x)={supply} v(xdut.xc6_10.xb)=0 v(xdut.xc6_10.y)=0 v(xdut.xc6_10.yb)={supply}
.ic v(xdut.xc6_11.x)=0 v(xdut.xc6_11.xb)={supply} v(xdut.xc6_11.y)={supply} v(xdut.xc6_11.yb)=0
.ic v(xdut.xc6_12.x)=0 v(xdut.xc6_12.xb)={supply} v(xdut.xc6_12.y)={supply} v(xdut.xc6_12.yb)=0
.ic v(xdut.xc6_13.x)=0 v(xdut.xc6_13.xb)={supply} v(xdut.xc6_13.y)={supply} v(xdut.xc6_13.yb)=0
.ic v(xdut.xc6_14.x)={supply} v(xdut.xc6_14.xb)=0 v(xdut.xc6_14.y)=0 v(xdut.xc6_14.yb)={supply}
.ic v(xdut.xc6_15.x)={supply} v(xdut.xc6_15.xb)=0 v(xdut.xc6_15.y)=0 v(xdut.xc6_15.yb)={supply}
.ic v(xdut.xc7_0.x)={supply} v(xdut.xc7_0.xb)=0 v(xdut.xc7_0.y)=0 v(xdut.xc7_0.yb)={supply}
.ic v(xdut.xc7_1.x)=0 v(xdut.xc7_1.xb)={supply} v(xdut.xc7_1.y)={supply} v(xdut.xc7_1.yb)=0
.ic v(xdut.xc7_2.x)={supply} v(xdut.xc7_2.xb)=0 v(xdut.xc7_2.y)=0 v(xdut.xc7_2.yb)={supply}
.ic v(xdut.xc7_3.x)={supply} v(xdut.xc7_3.xb)=0 v(xdut.xc7_3.y)=0 v(xdut.xc7_3.yb)={supply}
.ic v(xdut.xc7_4.x)=0 v(xdut.xc7_4.xb)={supply} v(xdut.xc7_4.y)={supply} v(xdut.xc7_4.yb)=0
.ic v(xdut.xc7_5.x)=0 v(xdut.xc7_5.xb)={supply} v(xdut.xc7_5.y)={supply} v(xdut.xc7_5.yb)=0
.ic v(xdut.xc7_6.x)={supply} v(xdut.xc7_6.xb)=0 v(xdut.xc7_6.y)=0 v(xdut.xc7_6.yb)={supply}
.ic v(xdut.xc7_7.x)=0 v(xdut.xc7_7.xb)={supply} v(xdut.xc7_7.y)={supply} v(xdut.xc7_7.yb)=0
.ic v(xdut.xc7_8.x)={supply} v(xdut.xc7_8.xb)=0 v(xdut.xc7_8.y)=0 v(xdut.xc7_8.yb)={supply}
.ic v(xdut.xc7_9.x)=0 v(xdut.xc7_9.xb)={supply} v(xdut.xc7_9.y)={supply} v(xdut.xc7_9.yb)=0
.ic v(xdut.xc7_10.x)=0 v(xdut.xc7_10.xb)={supply} v(xdut.xc7_10.y)={supply} v(xdut.xc7_10.yb)=0
.ic v(xdut.xc7_11.x)={supply} v(xdut.xc7_11.xb)=0 v(xdut.xc7_11.y)=0 v(xdut.xc7_11.yb)={supply}
.ic v(xdut.xc7_12.x)={supply} v(xdut.xc7_12.xb)=0 v(xdut.xc7_12.y)=0 v(xdut.xc7_12.yb)={supply}
.ic v(xdut.xc7_13.x)={supply} v(xdut.xc7_13.xb)=0 v(xdut.xc7_13.y)=0 v(xdut.xc7_13.yb)={supply}
.ic v(xdut.xc7_14.x)=0 v(xdut.xc7_14.xb)={supply} v(xdut.xc7_14.y)={supply} v(xdut.xc7_14.yb)=0
.ic v(xdut.xc7_15.x)=0 v(xdut.xc7_15.xb)={supply} v(xdut.xc7_15.y)={supply} v(xdut.xc7_15.yb)=0
.ic v(xdut.xc8_0.x)=0 v(xdut.xc8_0.xb)={supply} v(xdut.xc8_0.y)={supply} v(xdut.xc8_0.yb)=0
.ic v(xdut.xc8_1.x)={supply} v(xdut.xc8_1.xb)=0 v(xdut.xc8_1.y)=0 v(xdut.xc8_1.yb)={supply}
.ic v(xdut.xc8_2.x)=0 v(xdut.xc8_2.xb)={supply} v(xdut.xc8_2.y)={supply} v(xdut.xc8_2.yb)=0
.ic v(xdut.xc8_3.x)=0 v(xdut.xc8_3.xb)={supply} v(xdut.xc8_3.y)={supply} v(xdut.xc8_3.yb)=0
.ic v(xdut.xc8_4.x)={supply} v(xdut.xc8_4.xb)=0 v(xdut.xc8_4.y)=0 v(xdut.xc8_4.yb)={supply}
.ic v(xdut.xc8_5.x)={supply} v(xdut.xc8_5.xb)=0 v(xdut.xc8_5.y)=0 v(xdut.xc8_5.yb)={supply}
.ic v(xdut.xc8_6.x)=0 v(xdut.xc8_6.xb)={supply} v(xdut.xc8_6.y)={supply} v(xdut.xc8_6.yb)=0
.ic v(xdut.xc8_7.x)={supply} v(xdut.xc8_7.xb)=0 v(xdut.xc8_7.y)=0 v(xdut.xc8_7.yb)={supply}
.ic v(xdut.xc8_8.x)=0 v(xdut.xc8_8.xb)={supply} v(xdut.xc8_8.y)={supply} v(xdut.xc8_8.yb)=0
.ic v(xdut.xc8_9.x)={supply} v(xdut.xc8_9.xb)=0 v(xdut.xc8_9.y)=0 v(xdut.xc8_9.yb)={supply}
.ic v(xdut.xc8_10.x)={supply} v(xdut.xc8_10.xb)=0 v(xdut.xc8_10.y)=0 v(xdut.xc8_10.yb)={supply}
.ic v(xdut.xc8_11.x)=0 v(xdut.xc8_11.xb)={supply} v(xdut.xc8_11.y)={supply} v(xdut.xc8_11.yb)=0
.ic v(xdut.xc8_12.x)=0 v(xdut.xc8_12.xb)={supply} v(xdut.xc8_12.y)={supply} v(xdut.xc8_12.yb)=0
.ic v(xdut.xc8_13.x)=0 v(xdut.xc8_13.xb)={supply} v(xdut.xc8_13.y)={supply} v(xdut.xc8_13.yb)=0
.ic v(xdut.xc8_14.x)={supply} v(xdut.xc8_14.xb)=0 v(xdut.xc8_14.y)=0 v(xdut.xc8_14.yb)={supply}
.ic v(xdut.xc8_15.x)={supply} v(xdut.xc8_15.xb)=0 v(xdut.xc8_15.y)=0 v(xdut.xc8_15.yb)={supply}
.ic v(xdut.xc9_0.x)={supply} v(xdut.xc9_0.xb)=0 v(xdut.xc9_0.y)=0 v(xdut.xc9_0.yb)={supply}
.ic v(xdut.xc9_1.x)=0 v(xdut.xc9_1.xb)={supply} v(xdut.xc9_1.y)={supply} v(xdut.xc9_1.yb)=0
.ic v(xdut.xc9_2.x)={supply} v(xdut.xc9_2.xb)=0 v(xdut.xc9_2.y)=0 v(xdut.xc9_2.yb)={supply}
.ic v(xdut.xc9_3.x)={supply} v(xdut.xc9_3.xb)=0 v(xdut.xc9_3.y)=0 v(xdut.xc9_3.yb)={supply}
.ic v(xdut.xc9_4.x)=0 v(xdut.xc9_4.xb)={supply} v(xdut.xc9_4.y)={supply} v(xdut.xc9_4.yb)=0
.ic v(xdut.xc9_5.x)=0 v(xdut.xc9_5.xb)={supply} v(xdut.xc9_5.y)={supply} v(xdut.xc9_5.yb)=0
.ic v(xdut.xc9_6.x)={supply} v(xdut.xc9_6.xb)=0 v(xdut.xc9_6.y)=0 v(xdut.xc9_6.yb)={supply}
.ic v(xdut.xc9_7.x)=0 v(xdut.xc9_7.xb)={supply} v(xdut.xc9_7.y)={supply} v(xdut.xc9_7.yb)=0
.ic v(xdut.xc9_8.x)={supply} v(xdut.xc9_8.xb)=0 v(xdut.xc9_8.y)=0 v(xdut.xc9_8.yb)={supply}
.ic v(xdut.xc9_9.x)=0 v(xdut.xc9_9.xb)={supply} v(xdut.xc9_9.y)={supply} v(xdut.xc9_9.yb)=0
.ic v(xdut.xc9_10.x)=0 v(xdut.xc9_10.xb)={supply} v(xdut.xc9_10.y)={supply} v(xdut.xc9_10.yb)=0
.ic v(xdut.xc9_11.x)={supply} v(xdut.xc9_11.xb)=0 v(xdut.xc9_11.y)=0 v(xdut.xc9_11.yb)={supply}
.ic v(xdut.xc9_12.x)={supply} v(xdut.xc9_12.xb)=0 v(xdut.xc9_12.y)=0 v(xdut.xc9_12.yb)={supply}
.ic v(xdut.xc9_13.x)={supply} v(xdut.xc9_13.xb)=0 v(xdut.xc9_13.y)=0 v(xdut.xc9_13.yb)={supply}
.ic v(xdut.xc9_14.x)=0 v(xdut.xc9_14.xb)={supply} v(xdut.xc9_14.y)={supply} v(xdut.xc9_14.yb)=0
.ic v(xdut.xc9_15.x)=0 v(xdut.xc9_15.xb)={supply} v(xdut.xc9_15.y)={supply} v(xdut.xc9_15.yb)=0
.ic v(xdut.xc10_0.x)=0 v(xdut.xc10_0.xb)={supply} v(xdut.xc10_0.y)={supply} v(xdut.xc10_0.yb)=0
.ic v(xdut.xc10_1.x)={supply} v(xdut.xc10_1.xb)=0 v(xdut.xc10_1.y)=0 v(xdut.xc10_1.yb)={supply}
.ic v(xdut.xc10_2.x)=0 v(xdut.xc10_2.xb)={supply} v(xdut.xc10_2.y)={supply} v(xdut.xc10_2.yb)=0
.ic v(xdut.xc10_3.x)=0 v(xdut.xc10_3.xb)={supply} v(xdut.xc10_3.y)={supply} v(xdut.xc10_3.yb)=0
.ic v(xdut.xc10_4.x)={supply} v(xdut.xc10_4.xb)=0 v(xdut.xc10_4.y)=0 v(xdut.xc10_4.yb)={supply}
.ic v(xdut.xc10_5.x)={supply} v(xdut.xc10_5.xb)=0 v(xdut.xc10_5.y)=0 v(xdut.xc10_5.yb)={supply}
.ic v(xdut.xc10_6.x)=0 v(xdut.xc10_6.xb)={supply} v(xdut.xc10_6.y)={supply} v(xdut.xc10_6.yb)=0
.ic v(xdut.xc10_7.x)={supply} v(xdut.xc10_7.xb)=0 v(xdut.xc10_7.y)=0 v(xdut.xc10_7.yb)={supply}
.ic v(xdut.xc10_8.x)=0 v(xdut.xc10_8.xb)={supply} v(xdut.xc10_8.y)={supply} v(xdut.xc10_8.yb)=0
.ic v(xdut.xc10_9.x)={supply} v(xdut.xc10_9.xb)=0 v(xdut.xc10_9.y)=0 v(xdut.xc10_9.yb)={supply}
.ic v(xdut.xc10_10.x)={supply} v(xdut.xc10_10.xb)=0 v(xdut.xc10_10.y)=0 v(xdut.xc10_10.yb)={supply}
.ic v(xdut.xc10_11.x)=0 v(xdut.xc10_11.xb)={supply} v(xdut.xc10_11.y)={supply} v(xdut.xc10_11.yb)=0
.ic v(xdut.xc10_12.x)=0 v(xdut.xc10_12.xb)={supply} v(xdut.xc10_12.y)={supply} v(xdut.xc10_12.yb)=0
.ic v(xdut.xc10_13.x)=0 v(xdut.xc10_13.xb)={supply} v(xdut.xc10_13.y)={supply} v(xdut.xc10_13.yb)=0
.ic v(xdut.xc10_14.x)={supply} v(xdut.xc10_14.xb)=0 v(xdut.xc10_14.y)=0 v(xdut.xc10_14.yb)={supply}
.ic v(xdut.xc10_15.x)={supply} v(xdut.xc10_15.xb)=0 v(xdut.xc10_15.y)=0 v(xdut.xc10_15.yb)={supply}
.ic v(xdut.xc11_0.x)={supply} v(xdut.xc11_0.xb)=0 v(xdut.xc11_0.y)=0 v(xdut.xc11_0.yb)={supply}
.ic v(xdut.xc11_1.x)=0 v(xdut.xc11_1.xb)={supply} v(xdut.xc11_1.y)={supply} v(xdut.xc11_1.yb)=0
.ic v(xdut.xc11_2.x)={supply} v(xdut.xc11_2.xb)=0 v(xdut.xc11_2.y)=0 v(xdut.xc11_2.yb)={supply}
.ic v(xdut.xc11_3.x)={supply} v(xdut.xc11_3.xb)=0 v(xdut.xc11_3.y)=0 v(xdut.xc11_3.yb)={supply}
.ic v(xdut.xc11_4.x)=0 v(xdut.xc11_4.xb)={supply} v(xdut.xc11_4.y)={supply} v(xdut.xc11_4.yb)=0
.ic v(xdut.xc11_5.x)=0 v(xdut.xc11_5.xb)={supply} v(xdut.xc11_5.y)={supply} v(xdut.xc11_5.yb)=0
.ic v(xdut.xc11_6.x)={supply} v(xdut.xc11_6.xb)=0 v(xdut.xc11_6.y)=0 v(xdut.xc11_6.yb)={supply}
.ic v(xdut.xc11_7.x)=0 v(xdut.xc11_7.xb)={supply} v(xdut.xc11_7.y)={supply} v(xdut.xc11_7.yb)=0
.ic v(xdut.xc11_8.x)={supply} v(xdut.xc11_8.xb)=0 v(xdut.xc11_8.y)=0 v(xdut.xc11_8.yb)={supply}
.ic v(xdut.xc11_9.x)=0 v(xdut.xc11_9.xb)={supply} v(xdut.xc11_9.y)={supply} v(xdut.xc11_9.yb)=0
.ic v(xdut.xc11_10.x)=0 v(xdut.xc11_10.xb)={supply} v(xdut.xc11_10.y)={supply} v(xdut.xc11_10.yb)=0
.ic v(xdut.xc11_11.x)={supply} v(xdut.xc11_11.xb)=0 v(xdut.xc11_11.y)=0 v(xdut.xc11_11.yb)={supply}
.ic v(xdut.xc11_12.x)={supply} v(xdut.xc11_12.xb)=0 v(xdut.xc11_12.y)=0 v(xdut.xc11_12.yb)={supply}
.ic v(xdut.xc11_13.x)={supply} v(xdut.xc11_13.xb)=0 v(xdut.xc11_13.y)=0 v(xdut.xc11_13.yb)={supply}
.ic v(xdut.xc11_14.x)=0 v(xdut.xc11_14.xb)={supply} v(xdut.xc11_14.y)={supply} v(xdut.xc11_14.yb)=0
.ic v(xdut.xc11_15.x)=0 v(xdut.xc11_15.xb)={supply} v(xdut.xc11_15.y)={supply} v(xdut.xc11_15.yb)=0
.ic v(xdut.xc12_0.x)=0 v(xdut.xc12_0.xb)={supply} v(xdut.xc12_0.y)={supply} v(xdut.xc12_0.yb)=0
.ic v(xdut.xc12_1.x)={supply} v(xdut.xc12_1.xb)=0 v(xdut.xc12_1.y)=0 v(xdut.xc12_1.yb)={supply}
.ic v(xdut.xc12_2.x)=0 v(xdut.xc12_2.xb)={supply} v(xdut.xc12_2.y)={supply} v(xdut.xc12_2.yb)=0
.ic v(xdut.xc12_3.x)=0 v(xdut.xc12_3.xb)={supply} v(xdut.xc12_3.y)={supply} v(xdut.xc12_3.yb)=0
.ic v(xdut.xc12_4.x)={supply} v(xdut.xc12_4.xb)=0 v(xdut.xc12_4.y)=0 v(xdut.xc12_4.yb)={supply}
.ic v(xdut.xc12_5.x)={supply} v(xdut.xc12_5.xb)=0 v(xdut.xc12_5.y)=0 v(xdut.xc12_5.yb)={supply}
.ic v(xdut.xc12_6.x)=0 v(xdut.xc12_6.xb)={supply} v(xdut.xc12_6.y)={supply} v(xdut.xc12_6.yb)=0
.ic v(xdut.xc12_7.x)={supply} v(xdut.xc12_7.xb)=0 v(xdut.xc12_7.y)=0 v(xdut.xc12_7.yb)={supply}
.ic v(xdut.xc12_8.x)=0 v(xdut.xc12_8.xb)={supply} v(xdut.xc12_8.y)={supply} v(xdut.xc12_8.yb)=0
.ic v(xdut.xc12_9.x)={supply} v(xdut.xc12_9.xb)=0 v(xdut.xc12_9.y)=0 v(xdut.xc12_9.yb)={supply}
.ic v(xdut.xc12_10.x)={supply} v(xdut.xc12_10.xb)=0 v(xdut.xc12_10.y)=0 v(xdut.xc12_10.yb)={supply}
.ic v(xdut.xc12_11.x)=0 v(xdut.xc12_11.xb)={supply} v(xdut.xc12_11.y)={supply} v(xdut.xc12_11.yb)=0
.ic v(xdut.xc12_12.x)=0 v(xdut.xc12_12.xb)={supply} v(xdut.xc12_12.y)={supply} v(xdut.xc12_12.yb)=0
.ic v(xdut.xc12_13.x)=0 v(xdut.xc12_13.xb)={supply} v(xdut.xc12_13.y)={supply} v(xdut.xc12_13.yb)=0
.ic v(xdut.xc12_14.x)={supply} v(xdut.xc12_14.xb)=0 v(xdut.xc12_14.y)=0 v(xdut.xc12_14.yb)={supply}
.ic v(xdut.xc12_15.x)={supply} v(xdut.xc12_15.xb)=0 v(xdut.xc12_15.y)=0 v(xdut.xc12_15.yb)={supply}
.ic v(xdut.xc13_0.x)={supply} v(xdut.xc13_0.xb)=0 v(xdut.xc13_0.y)=0 v(xdut.xc13_0.yb)={supply}
.ic v(xdut.xc13_1.x)=0 v(xdut.xc13_1.xb)={supply} v(xdut.xc13_1.y)={supply} v(xdut.xc13_1.yb)=0
.ic v(xdut.xc13_2.x)={supply} v(xdut.xc13_2.xb)=0 v(xdut.xc13_2.y)=0 v(xdut.xc13_2.yb)={supply}
.ic v(xdut.xc13_3.x)={supply} v(xdut.xc13_3.xb)=0 v(xdut.xc13_3.y)=0 v(xdut.xc13_3.yb)={supply}
.ic v(xdut.xc13_4.x)=0 v(xdut.xc13_4.xb)={supply} v(xdut.xc13_4.y)={supply} v(xdut.xc13_4.yb)=0
.ic v(xdut.xc13_5.x)=0 v(xdut.xc13_5.xb)={supply} v(xdut.xc13_5.y)={supply} v(xdut.xc13_5.yb)=0
.ic v(xdut.xc13_6.x)={supply} v(xdut.xc13_6.xb)=0 v(xdut.xc13_6.y)=0 v(xdut.xc13_6.yb)={supply}
.ic v(xdut.xc13_7.x)=0 v(xdut.xc13_7.xb)={supply} v(xdut.xc13_7.y)={supply} v(xdut.xc13_7.yb)=0
.ic v(xdut.xc13_8.x)={supply} v(xdut.xc13_8.xb)=0 v(xdut.xc13_8.y)=0 v(xdut.xc13_8.yb)={supply}
.ic v(xdut.xc13_9.x)=0 v(xdut.xc13_9.xb)={supply} v(xdut.xc13_9.y)={supply} v(xdut.xc13_9.yb)=0
.ic v(xdut.xc13_10.x)=0 v(xdut.xc13_10.xb)={supply} v(xdut.xc13_10.y)={supply} v(xdut.xc13_10.yb)=0
.ic v(xdut.xc13_11.x)={supply} v(xdut.xc13_11.xb)=0 v(xdut.xc13_11.y)=0 v(xdut.xc13_11.yb)={supply}
.ic v(xdut.xc13_12.x)={supply} v(xdut.xc13_12.xb)=0 v(xdut.xc13_12.y)=0 v(xdut.xc13_12.yb)={supply}
.ic v(xdut.xc13_13.x)={supply} v(xdut.xc13_13.xb)=0 v(xdut.xc13_13.y)=0 v(xdut.xc13_13.yb)={supply}
.ic v(xdut.xc13_14.x)=0 v(xdut.xc13_14.xb)={supply} v(xdut.xc13_14.y)={supply} v(xdut.xc13_14.yb)=0
.ic v(xdut.xc13_15.x)=0 v(xdut.xc13_15.xb)={supply} v(xdut.xc13_15.y)={supply} v(xdut.xc13_15.yb)=0
.ic v(xdut.xc14_0.x)=0 v(xdut.xc14_0.xb)={supply} v(xdut.xc14_0.y)={supply} v(xdut.xc14_0.yb)=0
.ic v(xdut.xc14_1.x)={supply} v(xdut.xc14_1.xb)=0 v(xdut.xc14_1.y)=0 v(xdut.xc14_1.yb)={supply}
.ic v(xdut.xc14_2.x)=0 v(xdut.xc14_2.xb)={supply} v(xdut.xc14_2.y)={supply} v(xdut.xc14_2.yb)=0
.ic v(xdut.xc14_3.x)=0 v(xdut.xc14_3.xb)={supply} v(xdut.xc14_3.y)={supply} v(xdut.xc14_3.yb)=0
.ic v(xdut.xc14_4.x)={supply} v(xdut.xc14_4.xb)=0 v(xdut.xc14_4.y)=0 v(xdut.xc14_4.yb)={supply}
.ic v(xdut.xc14_5.x)={supply} v(xdut.xc14_5.xb)=0 v(xdut.xc14_5.y)=0 v(xdut.xc14_5.yb)={supply}
.ic v(xdut.xc14_6.x)=0 v(xdut.xc14_6.xb)={supply} v(xdut.xc14_6.y)={supply} v(xdut.xc14_6.yb)=0
.ic v(xdut.xc14_7.x)={supply} v(xdut.xc14_7.xb)=0 v(xdut.xc14_7.y)=0 v(xdut.xc14_7.yb)={supply}
.ic v(xdut.xc14_8.x)=0 v(xdut.xc14_8.xb)={supply} v(xdut.xc14_8.y)={supply} v(xdut.xc14_8.yb)=0
.ic v(xdut.xc14_9.x)={supply} v(xdut.xc14_9.xb)=0 v(xdut.xc14_9.y)=0 v(xdut.xc14_9.yb)={supply}
.ic v(xdut.xc14_10.x)={supply} v(xdut.xc14_10.xb)=0 v(xdut.xc14_10.y)=0 v(xdut.xc14_10.yb)={supply}
.ic v(xdut.xc14_11.x)=0 v(xdut.xc14_11.xb)={supply} v(xdut.xc14_11.y)={supply} v(xdut.xc14_11.yb)=0
.ic v(xdut.xc14_12.x)=0 v(xdut.xc14_12.xb)={supply} v(xdut.xc14_12.y)={supply} v(xdut.xc14_12.yb)=0
.ic v(xdut.xc14_13.x)=0 v(xdut.xc14_13.xb)={supply} v(xdut.xc14_13.y)={supply} v(xdut.xc14_13.yb)=0
.ic v(xdut.xc14_14.x)={supply} v(xdut.xc14_14.xb)=0 v(xdut.xc14_14.y)=0 v(xdut.xc14_14.yb)={supply}
.ic v(xdut.xc14_15.x)={supply} v(xdut.xc14_15.xb)=0 v(xdut.xc14_15.y)=0 v(xdut.xc14_15.yb)={supply}
.ic v(xdut.xc15_0.x)={supply} v(xdut.xc15_0.xb)=0 v(xdut.xc15_0.y)=0 v(xdut.xc15_0.yb)={supply}
.ic v(xdut.xc15_1.x)=0 v(xdut.xc15_1.xb)={supply} v(xdut.xc15_1.y)={supply} v(xdut.xc15_1.yb)=0
.ic v(xdut.xc15_2.x)={supply} v(xdut.xc15_2.xb)=0 v(xdut.xc15_2.y)=0 v(xdut.xc15_2.yb)={supply}
.ic v(xdut.xc15_3.x)={supply} v(xdut.xc15_3.xb)=0 v(xdut.xc15_3.y)=0 v(xdut.xc15_3.yb)={supply}
.ic v(xdut.xc15_4.x)=0 v(xdut.xc15_4.xb)={supply} v(xdut.xc15_4.y)={supply} v(xdut.xc15_4.yb)=0
.ic v(xdut.xc15_5.x)=0 v(xdut.xc15_5.xb)={supply} v(xdut.xc15_5.y)={supply} v(xdut.xc15_5.yb)=0
.ic v(xdut.xc15_6.x)={supply} v(xdut.xc15_6.xb)=0 v(xdut.xc15_6.y)=0 v(xdut.xc15_6.yb)={supply}
.ic v(xdut.xc15_7.x)=0 v(xdut.xc15_7.xb)={supply} v(xdut.xc15_7.y)={supply} v(xdut.xc15_7.yb)=0
.ic v(xdut.xc15_8.x)={supply} v(xdut.xc15_8.xb)=0 v(xdut.xc15_8.y)=0 v(xdut.xc15_8.yb)={supply}
.ic v(xdut.xc15_9.x)=0 v(xdut.xc15_9.xb)={supply} v(xdut.xc15_9.y)={supply} v(xdut.xc15_9.yb)=0
.ic v(xdut.xc15_10.x)=0 v(xdut.xc15_10.xb)={supply} v(xdut.xc15_10.y)={supply} v(xdut.xc15_10.yb)=0
.ic v(xdut.xc15_11.x)={supply} v(xdut.xc15_11.xb)=0 v(xdut.xc15_11.y)=0 v(xdut.xc15_11.yb)={supply}
.ic v(xdut.xc15_12.x)={supply} v(xdut.xc15_12.xb)=0 v(xdut.xc15_12.y)=0 v(xdut.xc15_12.yb)={supply}
.ic v(xdut.xc15_13.x)={supply} v(xdut.xc15_13.xb)=0 v(xdut.xc15_13.y)=0 v(xdut.xc15_13.yb)={supply}
.ic v(xdut.xc15_14.x)=0 v(xdut.xc15_14.xb)={supply} v(xdut.xc15_14.y)={supply} v(xdut.xc15_14.yb)=0
.ic v(xdut.xc15_15.x)=0 v(xdut.xc15_15.xb)={supply} v(xdut.xc15_15.y)={supply} v(xdut.xc15_15.yb)=0

.control
set num_threads=1
* Gear, because trapezoidal integration rings in the source currents after
* each ramp and spoils the static samples below.
option method=gear
tran 50p 2.8n

* LINE SWINGS
meas tran sl_low find v(sl0) at=0.1n
meas tran sl_high find v(sl0) at=1.4n
meas tran ml_low find v(ml0) at=1.4n
meas tran ml_high find v(ml0) at=2.7n
meas tran dml_low find v(dml) at=1.4n
meas tran dml_high find v(dml) at=2.7n

* RAMP CHARGES
* Each window starts and ends 0.1 ns from its ramp.
meas tran q_sl integ i(vsl0) from=0.1n to=1.3n
meas tran q_ml integ i(vml0) from=1.4n to=2.6n
meas tran q_dml integ i(vdml) from=1.4n to=2.6n

* STATIC CURRENTS
meas tran i_sl_before find i(vsl0) at=0.1n
meas tran i_sl_after find i(vsl0) at=1.4n
meas tran i_ml_before find i(vml0) at=1.4n
meas tran i_ml_after find i(vml0) at=2.7n
meas tran i_dml_before find i(vdml) at=1.4n
meas tran i_dml_after find i(vdml) at=2.7n

* CAPACITANCES
* Leakage is taken off each charge as the mean of the static currents before
* and after the ramp, times the window. The window is centred on the ramp, so a
* leak that follows the line voltage linearly cancels exactly. A source current
* is positive into its plus node, so the charge it delivers is minus its
* integral.
let window = 1.2e-9
let c_sl = -1e15 * (q_sl - window * (i_sl_before + i_sl_after) / 2) / (sl_high - sl_low)
let c_ml = -1e15 * (q_ml - window * (i_ml_before + i_ml_after) / 2) / (ml_high - ml_low)
let c_dml = -1e15 * (q_dml - window * (i_dml_before + i_dml_after) / 2) / (dml_high - dml_low)
let dummy_diff = 100 * (c_dml - c_ml) / c_ml

* RESULTS
echo "sl_rise_ff = $&c_sl"
echo "ml_match_ff = $&c_ml"
echo "dml_ff = $&c_dml"
echo "dummy_pct = $&dummy_diff"
.endc

.end
