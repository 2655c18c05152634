Charge device on a matching match line, fed by the bias cell with seventeen charge devices on vbias

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}
.option seed=1

* SUPPLIES AND BIAS
Vsupply vdd 0 {vdd}
Xbias vbias vref vdet vdd 0 tcam_bias

* MEASURED LINE
* A source holds the line at a set level for the current, the line load beside it
Xline ml 0 chgb_line vbias vdd 0 tcam_ml_charge
Vml ml 0 0.15
Cml ml 0 {line_load_ff}f

* PRECHARGE
* A second line starts at V_ref plus a lead of V_ref, and pre rises at 100 ps.
Xheld held pre chgb vbias vdd 0 tcam_ml_charge
Cheld held 0 {line_load_ff}f
Vpre pre 0 pulse(0 {vdd} 100p 20p 20p 1 2)
.ic v(held)={precharge_start}

* FURTHER CHARGE DEVICES ON VBIAS
* Their lines are held at ground, so every switch edge swings its drive node fully.
* Their switches close with the measured line's in the race of seventeen, and stay
* open in the race of two, which has the measured and the precharged line only.
Xother1 other1 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother2 other2 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother3 other3 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother4 other4 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother5 other5 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother6 other6 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother7 other7 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother8 other8 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother9 other9 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother10 other10 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother11 other11 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother12 other12 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother13 other13 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother14 other14 vdd chgb_rest vbias vdd 0 tcam_ml_charge
Xother15 other15 vdd chgb_rest vbias vdd 0 tcam_ml_charge

* RACES
* The switches close at 10 ns and open 0.5 ns later, a race as long as the predicted
* strobe less the release. At 200 ns they close again and stay closed. The measured
* line's switch conducts in the operating point analyses (its DC value) and is open at
* the start of every transient, so that it closes with the others.
Vchgb chgb 0 pwl(0 {vdd} 10n {vdd} 10.02n 0 10.5n 0 10.52n {vdd} 200n {vdd} 200.02n 0)
Vchgb_line chgb_line 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.02n 0 10.5n 0 10.52n {vdd} 200n {vdd} 200.02n 0)
Vchgb_rest chgb_rest 0 pwl(0 {vdd} 10n {vdd} 10.02n 0 10.5n 0 10.52n {vdd} 200n {vdd} 200.02n 0)

* CHARGE ON CHGB
* A copy of the measured line's chgb current charges 1 pF, so that the charge needs no
* fine step where the edges draw steps of current. A volt on it is a picocoulomb.
Fcopy chgb_charge 0 vchgb_line 1
Ccopy chgb_charge 0 1p
Rcopy chgb_charge 0 1t

.control
set num_threads=1

* CURRENT AT 0.15 V AND AT THE SETTLED LEVEL
op
let i_ml_ua = 1e6 * i(vml)
let replica_ua = 1e6 * @n.xbias.xstack1_bottom.nsg13_lv_nmos[ids] * {mirror_ratio}
let level = {size.sense.k} * v(vref)
set replica = "$&replica_ua"
alter vml dc = $&level
op
let i_level_ua = 1e6 * i(vml)
set level_current = "$&i_level_ua"
let ratio = i_level_ua / $replica
echo "i_ml_ua = $&op1.i_ml_ua"
echo "i_level_ua = $&i_level_ua"
echo "replica_ua = $replica"
echo "level_ratio = $&ratio"

* PRECHARGE TIME
* From the middle of the pre edge until the line is under 1 mV
tran 5p 5n 0 5p
meas tran below when v(held)=1m fall=1
let precharge_ps = 1e12 * (below - 110p)
echo "precharge_ps = $&precharge_ps"

* RACE OF SEVENTEEN
* Peak deviation of vbias in the race from its value before it, the measured line's
* mean current in the second half of the race against its DC value at the same level,
* the time after the switches open until vbias stays within 1 mV, and the charge that
* the clock block puts on the switch gates of every line as chgb rises
tran 10p 190n 0 100p
meas tran resting find v(vbias) at=9.9n
meas tran race_current avg i(vml) from=10.2n to=10.5n
let race_current_ratio_17 = 1e6 * race_current / $level_current
let deviation = abs(v(vbias) - resting)
let race = time ge 10n
let kick_mv_17 = 1e3 * vecmax(deviation * race)
let last_away = vecmax(time * race * (deviation gt 1m))
let kick_recovery_ns = 1e9 * (last_away - 10.52n)
if kick_recovery_ns < 0
  let kick_recovery_ns = 0
end
meas tran before_rise find v(chgb_charge) at=10.5n
meas tran after_rise find v(chgb_charge) at=10.7n
let chgb_energy_fj = 1e3 * {lines} * {vdd} * (after_rise - before_rise)
echo "kick_mv_17 = $&kick_mv_17"
echo "race_current_ratio_17 = $&race_current_ratio_17"
echo "chgb_energy_fj = $&chgb_energy_fj"
if last_away > 180n
  echo "kick_recovery_ns = unsettled"
else
  echo "kick_recovery_ns = $&kick_recovery_ns"
end

* HOLD
* The seventeen switches close for good at 200 ns, and the bias cell alone brings vbias
* back. Nothing else moves after the edge, so this run takes longer steps.
tran 100p 3u 0 1n
meas tran resting_hold find v(vbias) at=9.9n
let deviation_hold = abs(v(vbias) - resting_hold)
let last_held_away = vecmax(time * (time ge 200n) * (deviation_hold gt 1m))
let hold_recovery_ns = 1e9 * (last_held_away - 200.02n)
if hold_recovery_ns < 0
  let hold_recovery_ns = 0
end
if last_held_away > 2.99u
  echo "hold_recovery_ns = unsettled"
else
  echo "hold_recovery_ns = $&hold_recovery_ns"
end

* RACE OF TWO
* The same race with the fifteen further switches held open throughout
alter @vchgb_rest[pwl] = [ 0 {vdd} 1 {vdd} ]
tran 10p 190n 0 100p
meas tran resting_two find v(vbias) at=9.9n
meas tran race_current_two avg i(vml) from=10.2n to=10.5n
let race_current_ratio_2 = 1e6 * race_current_two / $level_current
let deviation_two = abs(v(vbias) - resting_two)
let kick_mv_2 = 1e3 * vecmax(deviation_two * (time ge 10n))
echo "kick_mv_2 = $&kick_mv_2"
echo "race_current_ratio_2 = $&race_current_ratio_2"
.endc

.end
