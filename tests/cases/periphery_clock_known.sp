Clock bench measurements on pulses of known skew and a known switched capacitor

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}

.param supply = {vdd}
Vvdd vdd 0 {supply}

* CLK and the strobe as in the bench
Vclk clk_in 0 pulse(0 {supply} 1n 30p 30p 1.97n 4n)
Cinput clk_in 0 3f
Vstrobe strobeb 0 pulse({supply} 0 1.8n 30p 30p 2n 4n)

* outputs of known skew: pre 120 ps after CLK both ways, clk 90 ps after CLK,
* chgb falling 150 ps after CLK rises and rising 60 ps after the strobe falls
Vpre pre 0 pulse({supply} 0 1.12n 30p 30p 1.97n 4n)
Vclk_out clk 0 pulse(0 {supply} 1.09n 30p 30p 1.97n 4n)
Vchgb chgb 0 pulse({supply} 0 1.15n 30p 30p 0.68n 4n)

* 25 fF charged from vvdd while CLK is high and emptied to ground while it is low
Scharge vdd top clk_in 0 closing
Sempty top 0 0 clk_in emptying
.model closing sw vt={supply/2} vh=0.01 ron=10 roff=1e12
.model emptying sw vt={-supply/2} vh=0.01 ron=10 roff=1e12
Ctop top 0 25f
Rbleed top 0 1g

.end
