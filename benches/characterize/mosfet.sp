Device table, threshold, drive current and capacitances of single sg13_lv_nmos and sg13_lv_pmos

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

Vsupply sup 0 {supply}

* THRESHOLD
* Constant current at 50 mV across the channel, swept by the gate source below.
Vthn_g thn_g 0 0
Vthn_d thn_d 0 0.05
Xthn thn_d thn_g 0 0 sg13_lv_nmos w=1u l=0.13u
Vthp_g sup thp_g 0
Vthp_d sup thp_d 0.05
Xthp thp_d thp_g sup sup sg13_lv_pmos w=1u l=0.13u

* SATURATION CURRENT
Vsatn_d satn_d 0 {supply}
Xsatn satn_d sup 0 0 sg13_lv_nmos w=1u l=0.13u
Vsatp_d satp_d 0 0
Xsatp satp_d 0 sup sup sg13_lv_pmos w=1u l=0.13u

* GATE CAPACITANCE
* Drain and source at the source potential, the gate on or off
Vcgn_on cgn_on 0 dc {supply} ac 1
Xcgn_on 0 cgn_on 0 0 sg13_lv_nmos w=1u l=0.13u
Vcgn_off cgn_off 0 dc 0 ac 1
Xcgn_off 0 cgn_off 0 0 sg13_lv_nmos w=1u l=0.13u
Vcgp_on cgp_on 0 dc 0 ac 1
Xcgp_on sup cgp_on sup sup sg13_lv_pmos w=1u l=0.13u
Vcgp_off cgp_off 0 dc {supply} ac 1
Xcgp_off sup cgp_off sup sup sg13_lv_pmos w=1u l=0.13u

* DRAIN JUNCTION AND OVERLAP
* Off devices with the drain at 0.15 V. The reference has no drain area or
* perimeter, the other two add 1 um2 of area or 10 um of perimeter. The source
* area is given because the kit's subcircuit replaces ad and pd by its own
* estimates when as is zero.
Vjn_ref jn_ref 0 dc 0.15 ac 1
Vjn_ref_g jn_ref_g 0 0
Xjn_ref jn_ref jn_ref_g 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ps=4u ad=0 pd=0
Vjn_area jn_area 0 dc 0.15 ac 1
Xjn_area jn_area 0 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ps=4u ad=1p pd=0
Vjn_edge jn_edge 0 dc 0.15 ac 1
Xjn_edge jn_edge 0 0 0 sg13_lv_nmos w=1u l=0.13u as=1p ps=4u ad=0 pd=10u
Vjp_ref jp_ref 0 dc 0.15 ac 1
Xjp_ref jp_ref sup sup sup sg13_lv_pmos w=1u l=0.13u as=1p ps=4u ad=0 pd=0
Vjp_area jp_area 0 dc 0.15 ac 1
Xjp_area jp_area sup sup sup sg13_lv_pmos w=1u l=0.13u as=1p ps=4u ad=1p pd=0
Vjp_edge jp_edge 0 dc 0.15 ac 1
Xjp_edge jp_edge sup sup sup sg13_lv_pmos w=1u l=0.13u as=1p ps=4u ad=0 pd=10u

.control
set num_threads=1

* DRIVE
op
let nmos_idsat = -1e6 * i(vsatn_d)
let pmos_idsat = 1e6 * i(vsatp_d)
echo "nmos_idsat_ua_per_um = $&nmos_idsat"
echo "pmos_idsat_ua_per_um = $&pmos_idsat"

* CAPACITANCES
* A source current is positive into its plus node, so a capacitor on the
* driven node draws minus j omega C.
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let nmos_cgg = -scale * imag(i(vcgn_on))
let nmos_cgg_off = -scale * imag(i(vcgn_off))
let pmos_cgg = -scale * imag(i(vcgp_on))
let pmos_cgg_off = -scale * imag(i(vcgp_off))
let nmos_cov = scale * imag(i(vjn_ref_g))
let nmos_cj = -scale * (imag(i(vjn_area)) - imag(i(vjn_ref)))
let nmos_cjsw = -scale * (imag(i(vjn_edge)) - imag(i(vjn_ref))) / 10
let pmos_cj = -scale * (imag(i(vjp_area)) - imag(i(vjp_ref)))
let pmos_cjsw = -scale * (imag(i(vjp_edge)) - imag(i(vjp_ref))) / 10
echo "nmos_cgg_ff_per_um = $&nmos_cgg"
echo "nmos_cgg_off_ff_per_um = $&nmos_cgg_off"
echo "pmos_cgg_ff_per_um = $&pmos_cgg"
echo "pmos_cgg_off_ff_per_um = $&pmos_cgg_off"
echo "nmos_cov_ff_per_um = $&nmos_cov"
echo "nmos_cj_ff_per_um2 = $&nmos_cj"
echo "nmos_cjsw_ff_per_um = $&nmos_cjsw"
echo "pmos_cj_ff_per_um2 = $&pmos_cj"
echo "pmos_cjsw_ff_per_um = $&pmos_cjsw"

* THRESHOLDS
* Drain current over 100 nA x W/L, so the threshold is where it crosses 1
dc vthn_g 0 {vdd} 1m
let nmos_ratio = -i(vthn_d) * 0.13 / 1e-7
meas dc nmos_vth when nmos_ratio=1
echo "nmos_vth_v = $&nmos_vth"
dc vthp_g 0 {vdd} 1m
let pmos_ratio = -i(vthp_d) * 0.13 / 1e-7
meas dc pmos_vth when pmos_ratio=1
echo "pmos_vth_v = $&pmos_vth"
.endc

.end
