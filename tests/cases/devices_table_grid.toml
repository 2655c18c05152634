# A device table of one condition, tt, cut from a generated table
kit = "ihp-sg13g2"
compare_w_um = 0.4

[mismatch]
nmos_avt_mv_um = 3.9
nmos_abeta_pct_um = 0.5
nmos_dw_nm = 4.0
nmos_dl_nm = 2.0
pmos_avt_mv_um = 2.2
pmos_abeta_pct_um = 0.33
pmos_dw_nm = 4.0
pmos_dl_nm = 2.0

[characterized.charge]
w = 1.0
l = 0.5
switch_w = 0.5
switch_l = 0.13

[characterized.comparator]
input_w = 0.6
input_l = 0.26
tail_w = 1.0
latch_n_w = 0.3
latch_p_w = 0.3
reset_w = 0.15
hold_n_w = 0.15
hold_p_w = 0.3
latch_buffer_n_w = 0.3
latch_buffer_p_w = 0.45
l = 0.13

[characterized.detector]
input_w = 0.6
input_l = 0.26
load_w = 0.3
tail_w = 1.0
tail_l = 0.5
inverter_n_w = 0.3
inverter_p_w = 0.45
strobe_n_w = 1.2
strobe_p_w = 2.4
l = 0.13

[[condition]]
name = "tt"
process = "tt"
vdd = 1.08
temp = 27.0
nmos_vth_v = 0.4519
pmos_vth_v = 0.4492
nmos_idsat_ua_per_um = 293.2
pmos_idsat_ua_per_um = 155.1
nmos_cgg_ff_per_um = 1.987
pmos_cgg_ff_per_um = 1.641
nmos_cgg_off_ff_per_um = 1.312
pmos_cgg_off_ff_per_um = 1.084
nmos_cj_ff_per_um2 = 0.9353
nmos_cjsw_ff_per_um = 0.02203
pmos_cj_ff_per_um2 = 0.6534
pmos_cjsw_ff_per_um = 0.02596
nmos_cov_ff_per_um = 0.5971
stack_w_um = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
stack_ua = [11.77, 15.08, 19.79, 24.97, 30.42, 36.03, 41.75, 47.57, 53.46]
stack_factor = 1.681
stack_v = [0.05, 0.1, 0.15, 0.25, 0.3]
stack_ua_at_v = [10.58, 19.79, 27.54, 33.82, 42.39]
charge_l_um = 0.5
charge_vsg_v = [0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8]
charge_ua_per_um = [0.03787, 0.1505, 0.4623, 1.083, 2.077, 3.48, 5.307, 7.564, 10.24, 13.34, 16.82]
charge_gm_over_id = [29.32, 25.34, 19.55, 14.77, 11.5, 9.274, 7.696, 6.531, 5.64, 4.939, 4.374]
charge_ua_per_um_drain_0v35 = [0.0375, 0.1484, 0.4545, 1.064, 2.043, 3.427, 5.231, 7.461, 10.11, 13.17, 16.61]
fo4_ps = 98.81
storage_leak_pull_down_na = 0.007469
storage_leak_pull_up_na = 0.002025
storage_leak_access_na = 0.004409
storage_leak_gate_na = 0.004884
