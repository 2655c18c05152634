# A table of one sizing as `tcam comparators` writes it, from a run of two offset samples.

[sizing.today]
input_w = 0.800
input_l = 0.200
tail_w = 0.600
latch_n_w = 0.250
latch_p_w = 0.300
reset_w = 0.150
hold_n_w = 0.150
hold_p_w = 0.200
latch_buffer_n_w = 0.150
latch_buffer_p_w = 0.300
l = 0.130

[sizing.today.tt]
offset_mv = 23.16
offset_mean_mv = 13.12
offset_worst_mv = 29.5
offset_samples = 2
offset_faulted_samples = 0
energy_fj = 7.682
energy_toggle_fj = 11.53
delay_ps = 404
input_cap_ff = 0.8592
strobe_cap_ff = 2.248
kickback_fc = 1.178
kickback_ml_fc = 1.28
pelgrom_mv = 15.01

[sizing.today.ss_hot]
energy_fj = 7.783
energy_toggle_fj = 11.61
delay_ps = 527.7
input_cap_ff = 0.835
strobe_cap_ff = 2.149
kickback_fc = 1.138
kickback_ml_fc = 1.234
pelgrom_mv = 15.04

[sizing.today.ff_cold]
energy_fj = 7.824
energy_toggle_fj = 11.74
delay_ps = 296.2
input_cap_ff = 0.8885
strobe_cap_ff = 2.373
kickback_fc = 1.255
kickback_ml_fc = 1.363
pelgrom_mv = 15.48

[sizing.today.ff_hot]
offset_mv = 33.41
offset_mean_mv = 23.38
offset_worst_mv = 47
offset_samples = 2
offset_faulted_samples = 0
energy_fj = 8.595
energy_toggle_fj = 12.62
delay_ps = 292.1
input_cap_ff = 0.8703
strobe_cap_ff = 2.389
kickback_fc = 1.351
kickback_ml_fc = 1.455
pelgrom_mv = 18.51
