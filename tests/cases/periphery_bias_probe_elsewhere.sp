A capacitance probe that misses vref: the charge goes onto a node of its own

Vsupply vdd 0 pwl(0 0 1u 1.08)
Vbias_supply bias_vdd 0 pwl(0 0 1u 1.08)
Isink bias_vdd 0 5u
Vstep step 0 pwl(0 0 1u 0 1.000001u 0.15)
Rcharge step vref 500k
Ccharge vref 0 1p
Vdet vdet 0 0.1
Vstep_bias step_bias 0 pwl(0 0 1u 0 1.000001u 0.42)
Rcharge_bias step_bias vbias 125k
Ccharge_bias vbias 0 2p
Vline line 0 0.1
Vline_sense line line_stack 0
Rline line_stack 0 10k
Iprobe 0 probe pulse(0 100u 10.2u 10p 10p 70p 1)
Vprobe probe elsewhere 0
Celsewhere elsewhere 0 1p
Iprobe_bias 0 probe_bias pulse(0 100u 10.3u 10p 10p 70p 1)
Vprobe_bias probe_bias vbias 0
