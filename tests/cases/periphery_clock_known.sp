Clock bench measurements on pulses of known skew and known switched capacitors

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
Vvdd vdd 0 {supply}

* CLK and the strobe as in the bench, each on a known input capacitance
Vclk clk_in 0 pulse(0 {supply} 1n 30p 30p 1.97n 4n)
Cinput clk_in 0 3f
Vstrobe strobeb 0 pulse({supply} 0 1.8n 30p 30p 2n 4n)
Cstrobe strobeb 0 4f

* Outputs of known skew: the pin buffer 40 ps after CLK, pre 120 ps after CLK both ways,
* clk 90 ps after CLK, chgb falling 150 ps after CLK rises and rising 60 ps after the
* strobe falls. 100 fF is charged from vvdd while CLK is high and emptied while it is low.
.subckt known_clock clk_in strobeb clk pre chgb vdd vss
Vbuffered clk_buffered vss pulse(0 {supply} 1.04n 30p 30p 1.97n 4n)
Vpre pre vss pulse({supply} 0 1.12n 30p 30p 1.97n 4n)
Vclk_out clk vss pulse(0 {supply} 1.09n 30p 30p 1.97n 4n)
Vchgb chgb vss pulse({supply} 0 1.15n 30p 30p 0.68n 4n)
Scharge vdd top clk_in vss closing
Sempty top vss vss clk_in emptying
Ctop top vss 100f
Rbleed top vss 1g
.ends
.model closing sw vt={supply/2} vh=0.01 ron=10 roff=1e12
.model emptying sw vt={-supply/2} vh=0.01 ron=10 roff=1e12
Xclock clk_in strobeb clk_out pre_out chgb_out vdd 0 known_clock

* loads of 20, 15 and 40 fF behind the bench's counting sources
Vpre_load pre_out pre 0
Vchgb_load chgb_out chgb 0
Vclk_load clk_out clk 0
Cpre pre 0 20f
Cchgb chgb 0 15f
Cclk clk 0 40f

.end
