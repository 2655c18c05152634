Bias cell from a supply ramp to its settled V_ref, with one charge device on one conducting cell stack and probes of the capacitance on V_ref and vbias

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}
.option seed=1

* SUPPLIES
* The bias cell has its own source so that its static current is read alone.
Vsupply vdd 0 pwl(0 0 1u {vdd})
Vbias_supply bias_vdd 0 pwl(0 0 1u {vdd})

Xbias vbias vref vdet bias_vdd 0 tcam_bias

* CHARGE DEVICES ON VBIAS
* Sixteen lines held in precharge and one line racing onto a conducting cell stack
Xline line 0 0 vbias vdd 0 tcam_ml_charge
Vline_sense line line_stack 0
Xsearch line_stack vdd stack 0 sg13_lv_nmos w={size.compare.search_w}u l={size.compare.search_l}u
Xdata stack vdd 0 0 sg13_lv_nmos w={size.compare.data_w}u l={size.compare.data_l}u
Xheld1 held1 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld2 held2 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld3 held3 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld4 held4 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld5 held5 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld6 held6 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld7 held7 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld8 held8 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld9 held9 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld10 held10 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld11 held11 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld12 held12 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld13 held13 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld14 held14 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld15 held15 vdd vdd vbias vdd 0 tcam_ml_charge
Xheld16 held16 vdd vdd vbias vdd 0 tcam_ml_charge

* CAPACITANCE PROBES
* 8 fC pushed into vref in 90 ps after the cell has settled, too short for the buffer to
* answer, and the same into vbias 100 ns later
Iprobe 0 probe pulse(0 100u 10.2u 10p 10p 70p 1)
Vprobe probe vref 0
Iprobe_bias 0 probe_bias pulse(0 100u 10.3u 10p 10p 70p 1)
Vprobe_bias probe_bias vbias 0

.control
set num_threads=1
tran 2n 10.4u 0 2n

* SETTLED STATE
* V_ref must hold within a quarter of the 1% band from 8 us to 10 us, or the run has not settled.
meas tran final find v(vref) at=10u
meas tran vdet_settled find v(vdet) at=10u
meas tran vbias_settled find v(vbias) at=10u
meas tran line_v find v(line) at=10u
meas tran line_a find i(vline_sense) at=10u
meas tran supply_a find i(vbias_supply) at=10u
let late = (time ge 8u) * (time le 10u)
let highest = vecmax(v(vref) * late - 1e3 * (1 - late))
let lowest = vecmin(v(vref) * late + 1e3 * (1 - late))
let drift = highest - lowest
let band = 0.01 * abs(final)
let vref_v = final
let vdet_v = vdet_settled
let vbias_v = vbias_settled
let k = line_v / final
let line_ua = 1e6 * line_a
let static_ua = -1e6 * supply_a
echo "vref_v = $&vref_v"
echo "vdet_v = $&vdet_v"
echo "vbias_v = $&vbias_v"
echo "k = $&k"
echo "line_ua = $&line_ua"
echo "static_ua = $&static_ua"

* START-UP
* Time from the end of the ramp to the last sample before 10 us outside 1% of the settled value
let early = time le 10u
let outside = (abs(v(vref) - final) gt band) * early
let leaving = vecmax(time * outside)
let startup_ns = 1e9 * (leaving - 1u)
if startup_ns < 0
  let startup_ns = 0
end
if drift > band / 4
  echo "startup_ns = unsettled"
else
  echo "startup_ns = $&startup_ns"
end
* The capacitance on vbias charges from a small current, so vbias is held to the same
* quarter band as V_ref before its start-up counts.
let band_bias = 0.01 * abs(vbias_v)
let highest_bias = vecmax(v(vbias) * late - 1e3 * (1 - late))
let lowest_bias = vecmin(v(vbias) * late + 1e3 * (1 - late))
let outside_bias = (abs(v(vbias) - vbias_v) gt band_bias) * early
let leaving_bias = vecmax(time * outside_bias)
let bias_startup_ns = 1e9 * (leaving_bias - 1u)
if bias_startup_ns < 0
  let bias_startup_ns = 0
end
if highest_bias - lowest_bias > band_bias / 4
  echo "bias_startup_ns = unsettled"
else
  echo "bias_startup_ns = $&bias_startup_ns"
end

* CAPACITANCE ON VREF AND VBIAS
meas tran before find v(vref) at=10.2u
meas tran after find v(vref) at=10.20009u
meas tran charge integ i(vprobe) from=10.2u to=10.20009u
let vref_cap_pf = 1e12 * charge / (after - before)
echo "vref_cap_pf = $&vref_cap_pf"
meas tran before_bias find v(vbias) at=10.3u
meas tran after_bias find v(vbias) at=10.30009u
meas tran charge_bias integ i(vprobe_bias) from=10.3u to=10.30009u
let vbias_cap_pf = 1e12 * charge_bias / (after_bias - before_bias)
echo "vbias_cap_pf = $&vbias_cap_pf"
.endc

.end
