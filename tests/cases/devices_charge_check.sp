Device table check, gate, junction and overlap capacitances from the charge of a 20 mV ramp

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}
.param up = 0.01

Vsupply sup 0 {supply}

* GATES
Vgn_on gn_on 0 pwl(0 {supply - up} 0.1n {supply - up} 1.1n {supply + up})
Xgn_on 0 gn_on 0 0 sg13_lv_nmos w=1u l=0.13u
Vgn_off gn_off 0 pwl(0 {-up} 0.1n {-up} 1.1n {up})
Xgn_off 0 gn_off 0 0 sg13_lv_nmos w=1u l=0.13u
Vgp_on gp_on 0 pwl(0 {-up} 0.1n {-up} 1.1n {up})
Xgp_on sup gp_on sup sup sg13_lv_pmos w=1u l=0.13u
Vgp_off gp_off 0 pwl(0 {supply - up} 0.1n {supply - up} 1.1n {supply + up})
Xgp_off sup gp_off sup sup sg13_lv_pmos w=1u l=0.13u

* DRAINS
Vdn_ref dn_ref 0 pwl(0 {0.15 - up} 0.1n {0.15 - up} 1.1n {0.15 + up})
Vdn_ref_g dn_ref_g 0 0
Xdn_ref dn_ref dn_ref_g 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ps=4u ad=0 pd=0
Vdn_area dn_area 0 pwl(0 {0.15 - up} 0.1n {0.15 - up} 1.1n {0.15 + up})
Xdn_area dn_area 0 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ps=4u ad=1p pd=0
Vdn_edge dn_edge 0 pwl(0 {0.15 - up} 0.1n {0.15 - up} 1.1n {0.15 + up})
Xdn_edge dn_edge 0 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ps=4u ad=0 pd=10u
Vdp_ref dp_ref 0 pwl(0 {0.15 - up} 0.1n {0.15 - up} 1.1n {0.15 + up})
Xdp_ref dp_ref sup sup sup sg13_lv_pmos w=1u l=0.13u as=1p ps=4u ad=0 pd=0
Vdp_area dp_area 0 pwl(0 {0.15 - up} 0.1n {0.15 - up} 1.1n {0.15 + up})
Xdp_area dp_area sup sup sup sg13_lv_pmos w=1u l=0.13u as=1p ps=4u ad=1p pd=0
Vdp_edge dp_edge 0 pwl(0 {0.15 - up} 0.1n {0.15 - up} 1.1n {0.15 + up})
Xdp_edge dp_edge sup sup sup sg13_lv_pmos w=1u l=0.13u as=1p ps=4u ad=0 pd=10u

.control
set num_threads=1
tran 10p 1.2n
meas tran q_gn_on integ i(vgn_on) from=0.05n to=1.15n
meas tran q_gn_off integ i(vgn_off) from=0.05n to=1.15n
meas tran q_gp_on integ i(vgp_on) from=0.05n to=1.15n
meas tran q_gp_off integ i(vgp_off) from=0.05n to=1.15n
meas tran q_dn_ref integ i(vdn_ref) from=0.05n to=1.15n
meas tran q_dn_ref_g integ i(vdn_ref_g) from=0.05n to=1.15n
meas tran q_dn_area integ i(vdn_area) from=0.05n to=1.15n
meas tran q_dn_edge integ i(vdn_edge) from=0.05n to=1.15n
meas tran q_dp_ref integ i(vdp_ref) from=0.05n to=1.15n
meas tran q_dp_area integ i(vdp_area) from=0.05n to=1.15n
meas tran q_dp_edge integ i(vdp_edge) from=0.05n to=1.15n

* A source delivers minus the integral of its current, in fC over a 20 mV step
let scale = -1e15 / 0.02
let cgg_n = scale * q_gn_on
let cgg_n_off = scale * q_gn_off
let cgg_p = scale * q_gp_on
let cgg_p_off = scale * q_gp_off
let cov_n = -scale * q_dn_ref_g
let cj_n = scale * (q_dn_area - q_dn_ref)
let cjsw_n = scale * (q_dn_edge - q_dn_ref) / 10
let cj_p = scale * (q_dp_area - q_dp_ref)
let cjsw_p = scale * (q_dp_edge - q_dp_ref) / 10
echo "nmos_cgg_ff_per_um = $&cgg_n"
echo "nmos_cgg_off_ff_per_um = $&cgg_n_off"
echo "pmos_cgg_ff_per_um = $&cgg_p"
echo "pmos_cgg_off_ff_per_um = $&cgg_p_off"
echo "nmos_cov_ff_per_um = $&cov_n"
echo "nmos_cj_ff_per_um2 = $&cj_n"
echo "nmos_cjsw_ff_per_um = $&cjsw_n"
echo "pmos_cj_ff_per_um2 = $&cj_p"
echo "pmos_cjsw_ff_per_um = $&cjsw_p"
.endc

.end
