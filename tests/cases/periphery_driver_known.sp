Known far-end edges, share pulse and supply charges for the measurements of the search-line driver bench

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param period = {period_ns}n
.param first = {first_ns}n
.param edge = 30p
.param f2 = {fall_2}n
.param f3 = {fall_3}n
.param f5 = {fall_5}n
.param f6 = {fall_6}n

Vclk clk 0 pulse({vdd} 0 {first - edge/2} {edge} {edge} {period/2 - edge} {period_ns}n)

* CLOCK INPUTS
* 3 fF on the shared driver's clk and 4 fF on the unshared one's
Vclk_drive clk clk_drive 0
Cclock_drive clk_drive 0 3f
Vclk_plain clk clk_plain 0
Cclock_plain clk_plain 0 4f

* SHARE PULSE
* 100 ps between its half-supply crossings, 50 ps after every CLK falling edge
Vshare share 0 pulse(0 {vdd} {first + 40p} 20p 20p 80p {period_ns}n)

* FAR ENDS
* Linear ramps: a crossing of a tenth of the supply from its rail comes at the
* ramp's start plus nine tenths of its length. SL reaches 0.17 of the supply
* 270 ps after the cycle-3 edge, 120 ps after the pulse.
Vsl sl_far 0 pwl(0 0 {f3 + 100p} 0 {f3 + 1100p} {vdd} {f5 + 100p} {vdd} {f5 + 600p} 0)
Vslb slb_far 0 pwl(0 0 {f2 + 200p} 0 {f2 + 700p} {vdd} {f3 + 300p} {vdd} {f3 + 1300p} 0
+ {f5 + 100p} 0 {f5 + 900p} {vdd} {f6 + 100p} {vdd} {f6 + 300p} 0)
Vplain_sl plain_sl_far sl_far 0
Vplain_slb plain_slb_far slb_far 0

* SUPPLY CHARGES
* Each window's capacitors are charged through a switch half a nanosecond after
* its CLK falling edge, so each draws C times the supply squared.
Vdrive vdd_drive 0 {vdd}
Vplain vdd_plain 0 {vdd}
Vpulse vdd_pulse 0 {vdd}
.model closing sw vt=0.5 vh=0.01 ron=10 roff=1e12
Vwindow_2 window_2 0 pwl(0 0 {f2 + 0.5n} 0 {f2 + 0.51n} 1)
Vwindow_3 window_3 0 pwl(0 0 {f3 + 0.5n} 0 {f3 + 0.51n} 1)
Vwindow_4 window_4 0 pwl(0 0 {f3 + period + 0.5n} 0 {f3 + period + 0.51n} 1)
Vwindow_5 window_5 0 pwl(0 0 {f5 + 0.5n} 0 {f5 + 0.51n} 1)
Vwindow_6 window_6 0 pwl(0 0 {f6 + 0.5n} 0 {f6 + 0.51n} 1)
Sdrive_2 vdd_drive drive_2 window_2 0 closing
Cdrive_2 drive_2 0 10f
Sdrive_3 vdd_drive drive_3 window_3 0 closing
Cdrive_3 drive_3 0 40f
Sdrive_4 vdd_drive drive_4 window_4 0 closing
Cdrive_4 drive_4 0 5f
Sdrive_5 vdd_drive drive_5 window_5 0 closing
Cdrive_5 drive_5 0 30f
Sdrive_6 vdd_drive drive_6 window_6 0 closing
Cdrive_6 drive_6 0 15f
Splain_2 vdd_plain plain_2 window_2 0 closing
Cplain_2 plain_2 0 8f
Splain_3 vdd_plain plain_3 window_3 0 closing
Cplain_3 plain_3 0 50f
Splain_4 vdd_plain plain_4 window_4 0 closing
Cplain_4 plain_4 0 5f
Splain_5 vdd_plain plain_5 window_5 0 closing
Cplain_5 plain_5 0 50f
Splain_6 vdd_plain plain_6 window_6 0 closing
Cplain_6 plain_6 0 9f
Spulse_4 vdd_pulse pulse_4 window_4 0 closing
Cpulse_4 pulse_4 0 32f
Rdrive_2 drive_2 0 1g
Rdrive_3 drive_3 0 1g
Rdrive_4 drive_4 0 1g
Rdrive_5 drive_5 0 1g
Rdrive_6 drive_6 0 1g
Rplain_2 plain_2 0 1g
Rplain_3 plain_3 0 1g
Rplain_4 plain_4 0 1g
Rplain_5 plain_5 0 1g
Rplain_6 plain_6 0 1g
Rpulse_4 pulse_4 0 1g

