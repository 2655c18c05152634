Known far ends, drive nodes, input charges and supply charges for the measurements of the search-line driver bench

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param period = {period_ns}n
.param first = {first_ns}n
.param input = {input_ps}p
.param hold = {hold_ps}p
.param turn = {turn_ps}p
.param last = {last_ps}p
.param edge = 30p
.param supply = {vdd}
.func low(k) {first + (k - 1)*period + input}
.func high(k) {first + (k - 0.5)*period}

* CLOCK AND INPUTS
* The bench's own sources, each loaded by a known capacitor: 3 fF on clk, 2 fF on
* search and 4 fF on mask
Vclk clk_source 0 pulse({vdd} 0 {first - edge/2} {edge} {edge} {period/2 - edge} {period})
Vclk_meter clk_source clk 0
Cclk clk 0 3f
Vsearch search_source 0 pwl(0 0 {low(3)} 0 {low(3) + edge} {vdd} {low(5)} {vdd} {low(5) + edge} 0
+ {low(7)} 0 {low(7) + edge} {vdd} {low(10)} {vdd} {low(10) + edge} 0
+ {high(10) + hold} 0 {high(10) + hold + edge} {vdd} {high(10) + turn} {vdd} {high(10) + turn + edge} 0
+ {high(10) + last} 0 {high(10) + last + edge} {vdd}
+ {high(11) + hold} {vdd} {high(11) + hold + edge} 0 {high(11) + turn} 0 {high(11) + turn + edge} {vdd}
+ {high(11) + last} {vdd} {high(11) + last + edge} 0
+ {high(12) + hold} 0 {high(12) + hold + edge} {vdd} {high(12) + turn} {vdd} {high(12) + turn + edge} 0
+ {high(12) + last} 0 {high(12) + last + edge} {vdd}
+ {high(13) + hold} {vdd} {high(13) + hold + edge} 0 {high(13) + turn} 0 {high(13) + turn + edge} {vdd}
+ {high(13) + last} {vdd} {high(13) + last + edge} 0)
Vmask mask_source 0 pwl(0 {vdd} {low(2)} {vdd} {low(2) + edge} 0 {low(6)} 0 {low(6) + edge} {vdd}
+ {low(8)} {vdd} {low(8) + edge} 0 {low(9)} 0 {low(9) + edge} {vdd}
+ {high(10) + hold} {vdd} {high(10) + hold + edge} 0 {high(10) + turn} 0 {high(10) + turn + edge} {vdd}
+ {high(10) + last} {vdd} {high(10) + last + edge} 0
+ {high(13) + hold} 0 {high(13) + hold + edge} {vdd} {high(13) + turn} {vdd} {high(13) + turn + edge} 0
+ {high(13) + last} 0 {high(13) + last + edge} {vdd}
+ {high(14) + hold} {vdd} {high(14) + hold + edge} 0 {high(14) + turn} 0 {high(14) + turn + edge} {vdd}
+ {high(14) + last} {vdd} {high(14) + last + edge} 0)
Vsearch_meter search_source search 0
Vmask_meter mask_source mask 0
Csearch search 0 2f
Cmask mask 0 4f

* FAR ENDS
* Linear ramps starting 100 ps after the input's half-supply crossing, so a tenth
* of the supply from the new rail comes 100 ps plus nine tenths of the ramp after
* it: 550, 640, 730, 460, 820, 370, 910 and 280 ps in the order of the bench's
* settling figures. SLB dips 0.1 V while held high in cycle 12 and rises 0.05 V
* while held low in cycle 13.
Vsl sl_far 0 pwl(0 0
+ {low(3) + 115p} 0 {low(3) + 715p} {vdd}
+ {low(5) + 115p} {vdd} {low(5) + 915p} 0
+ {low(8) + 115p} 0 {low(8) + 1015p} {vdd}
+ {low(9) + 115p} {vdd} {low(9) + 315p} 0
+ {low(11) + 115p} 0 {low(11) + 415p} {vdd}
+ {low(12) + 115p} {vdd} {low(12) + 415p} 0
+ {low(13) + 115p} 0 {low(13) + 415p} {vdd}
+ {low(14) + 115p} {vdd} {low(14) + 415p} 0)
Vslb slb_far 0 pwl(0 0
+ {low(2) + 115p} 0 {low(2) + 615p} {vdd}
+ {low(3) + 115p} {vdd} {low(3) + 815p} 0
+ {low(5) + 115p} 0 {low(5) + 515p} {vdd}
+ {low(6) + 115p} {vdd} {low(6) + 415p} 0
+ {low(12) + 115p} 0 {low(12) + 415p} {vdd}
+ {high(12) + 500p} {vdd} {high(12) + 550p} {supply - 0.1} {high(12) + 600p} {vdd}
+ {low(13) + 115p} {vdd} {low(13) + 415p} 0
+ {high(13) + 500p} 0 {high(13) + 550p} 0.05 {high(13) + 600p} 0
+ {low(15) + 115p} 0 {low(15) + 415p} {vdd})

* DRIVE NODES
* Each crosses half supply 150, 160, 120, 170, 180, 110, 190 and 100 ps after the
* input's half-supply crossing, in the same order.
.subckt stand_in
Vsl_drive sl_drive 0 pwl(0 {vdd}
+ {low(3) + 155p} {vdd} {low(3) + 195p} 0
+ {low(5) + 175p} 0 {low(5) + 215p} {vdd}
+ {low(8) + 185p} {vdd} {low(8) + 225p} 0
+ {low(9) + 95p} 0 {low(9) + 135p} {vdd})
Vslb_drive slb_drive 0 pwl(0 {vdd}
+ {low(2) + 145p} {vdd} {low(2) + 185p} 0
+ {low(3) + 115p} 0 {low(3) + 155p} {vdd}
+ {low(5) + 165p} {vdd} {low(5) + 205p} 0
+ {low(6) + 105p} 0 {low(6) + 145p} {vdd})
.ends
Xdriver stand_in

* SUPPLY CHARGES
* Half a nanosecond after its CLK falling edge each window draws a current pulse
* of C times the supply in charge, so C times the supply squared in energy:
* 10, 40, 5, 30, 15, 6, 20 and 12 fF in cycles 2 to 9.
Vdrive vdd_drive 0 {vdd}
Idrive_2 vdd_drive 0 pwl(0 0 {low(2) + 300p} 0 {low(2) + 400p} {10f*supply/300p} {low(2) + 600p} {10f*supply/300p} {low(2) + 700p} 0)
Idrive_3 vdd_drive 0 pwl(0 0 {low(3) + 300p} 0 {low(3) + 400p} {40f*supply/300p} {low(3) + 600p} {40f*supply/300p} {low(3) + 700p} 0)
Idrive_4 vdd_drive 0 pwl(0 0 {low(4) + 300p} 0 {low(4) + 400p} {5f*supply/300p} {low(4) + 600p} {5f*supply/300p} {low(4) + 700p} 0)
Idrive_5 vdd_drive 0 pwl(0 0 {low(5) + 300p} 0 {low(5) + 400p} {30f*supply/300p} {low(5) + 600p} {30f*supply/300p} {low(5) + 700p} 0)
Idrive_6 vdd_drive 0 pwl(0 0 {low(6) + 300p} 0 {low(6) + 400p} {15f*supply/300p} {low(6) + 600p} {15f*supply/300p} {low(6) + 700p} 0)
Idrive_7 vdd_drive 0 pwl(0 0 {low(7) + 300p} 0 {low(7) + 400p} {6f*supply/300p} {low(7) + 600p} {6f*supply/300p} {low(7) + 700p} 0)
Idrive_8 vdd_drive 0 pwl(0 0 {low(8) + 300p} 0 {low(8) + 400p} {20f*supply/300p} {low(8) + 600p} {20f*supply/300p} {low(8) + 700p} 0)
Idrive_9 vdd_drive 0 pwl(0 0 {low(9) + 300p} 0 {low(9) + 400p} {12f*supply/300p} {low(9) + 600p} {12f*supply/300p} {low(9) + 700p} 0)

