Device table, current and transconductance of the sg13_lv_pmos match-line charge device against gate drive

.lib cornerMOSlv.lib mos_tt
.temp {temp}

.param supply = {vdd}

Vsupply sup 0 {supply}

* CHARGE DEVICES
* Source and bulk at the supply, gate at the supply minus vsg. The first drain
* sits where a match line starts its race and the second near its end.
Vsg sup gate 0.3
Vrace_start start 0 0.15
Xstart start gate sup sup sg13_lv_pmos w=1u l={charge_l}u
Vrace_end end 0 0.35
Xend end gate sup sup sg13_lv_pmos w=1u l={charge_l}u

.control
set num_threads=1

* SWEEPS
* The two offset sweeps give the transconductance by central difference.
dc vsg 0.3 0.8 0.05
dc vsg 0.299 0.799 0.05
dc vsg 0.301 0.801 0.05
let start_ua = 1e6 * dc1.i(vrace_start)
let end_ua = 1e6 * dc1.i(vrace_end)
let gm_over_id = (dc3.i(vrace_start) - dc2.i(vrace_start)) / 0.002 / dc1.i(vrace_start)

* RESULTS
let k = 0
while k < length(start_ua)
  let start_value = start_ua[k]
  let end_value = end_ua[k]
  let ratio = gm_over_id[k]
  echo "charge_ua_per_um_$&k = $&start_value"
  echo "charge_gm_over_id_$&k = $&ratio"
  echo "charge_ua_per_um_drain_0v35_$&k = $&end_value"
  let k = k + 1
end
.endc

.end
