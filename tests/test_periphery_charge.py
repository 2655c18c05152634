import math
import re
from pathlib import Path

import pytest

from tcam import equations, kit, simulate, spec
from tcam.periphery import bench, charge

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = bench.BENCH_FOLDER / "charge.sp"
BENCH = charge.BENCHES[0]


def sizes():
    return spec.load_sizes(ROOT / "design" / "sizes.toml")


def test_quick_run_at_tt_carries_the_line_current(tmp_path):
    limits = spec.load_limits(ROOT / "signoff" / "tcam.limits.toml")
    lines = equations.load_lines(ROOT / "design" / "line_caps.toml")
    grouped = bench.run(charge.BENCHES, limits.conditions(), sizes(), lines, tmp_path, quick=True, workers=1)
    found = bench.figures(charge.BENCHES, limits.conditions(), sizes(), grouped)["charge"]["tt"]
    assert 15 < found["i_ml_ua"] < 25
    assert found["i_level_ua"] == pytest.approx(found["i_ml_ua"], rel=0.05)
    assert 0.6 < found["level_ratio"] < 1.2
    assert 100 < found["precharge_ps"] < 2000
    assert 1 < found["kick_mv"] < 200
    assert 1.0 <= found["race_current_ratio"] <= 1.05
    assert 0 <= found["kick_recovery_ns"] < 1
    assert 0 <= found["hold_recovery_ns"] < 490
    assert 10 < found["cancel_energy_fj"] < 200
    assert 10 < found["chgb_energy_fj"] < 200


def fixed_inverter_current(tmp_path):
    text = ("Current of the known deck's fixed inverter device\n.lib cornerMOSlv.lib mos_tt\n"
            "Vsupply vdd 0 1.08\nVfixed fixed 0 0.54\nXp fixed 0 vdd vdd sg13_lv_pmos w=0.15u l=1u\n"
            ".control\nset num_threads=1\nop\nlet current = @n.xp.nsg13_lv_pmos[ids]\n"
            'echo "current = $&current"\n.endc\n.end\n')
    output = simulate.run_batch({"current": (tmp_path / "current", text)}, bench.BenchError, workers=1)["current"]
    return simulate.printed(output, ("current",), bench.BenchError, "current")["current"]


def test_known_current_and_discharge(tmp_path):
    control = bench.control_section(DECK)
    for field, value in {"{mirror_ratio}": "1", "{size.sense.k}": "0.65", "{vdd}": "1.08", "{lines}": "17"}.items():
        control = control.replace(field, value)
    text = (CASES / "periphery_charge_known.sp").read_text() + control + ".end\n"
    folder = tmp_path / "known"
    output = simulate.run_batch({"known": (folder, text)}, bench.BenchError, workers=1)["known"]
    values = simulate.printed(output, BENCH.prints, bench.BenchError, "known")
    assert values["i_ml_ua"] == pytest.approx(20.0, rel=0.01)
    assert values["i_level_ua"] == pytest.approx(20.0, rel=0.01)
    # 0.3 V through 1 kOhm onto 0.5 pF to 1 mV, from the switch's threshold at the middle of the edge
    assert values["precharge_ps"] == pytest.approx(500 * math.log(300), rel=0.02)
    # 40 fF onto 1.04 pF swung by 1.08 V, back through 50 kOhm
    kick_mv = 1080 * 0.04 / 1.04
    assert values["kick_mv"] == pytest.approx(kick_mv, rel=0.02)
    assert values["race_current_ratio"] == pytest.approx(1.0, rel=0.01)
    assert values["kick_recovery_ns"] == 0
    assert values["hold_recovery_ns"] == pytest.approx(52 * math.log(kick_mv), rel=0.02)
    # 17 lines, the fixed current over the 1.1 ns window, and 10 fF charged to 1.08 V
    current = fixed_inverter_current(tmp_path)
    assert current > 0
    assert values["cancel_energy_fj"] == pytest.approx(1e15 * 17 * 1.08 * current * 1.1e-9, rel=0.01)
    assert values["chgb_energy_fj"] == pytest.approx(17 * 1.08 * 10 * 1.08, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("periphery_charge_missing.out", "printed 0 'replica_ua' lines"),
    ("periphery_charge_garbled.out", "precharge_ps = 'unsettled'"),
])
def test_bad_print_fails(case, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        simulate.printed((CASES / case).read_text(), BENCH.prints, bench.BenchError, case)


def line(**changes):
    values = {"i_ml_ua": 19.0, "i_level_ua": 19.0, "replica_ua": 20.0, "level_ratio": 0.95, "precharge_ps": 800,
              "kick_mv": 25.0, "race_current_ratio": 1.02, "kick_recovery_ns": 0.1, "hold_recovery_ns": 80.0,
              "cancel_energy_fj": 60.0, "chgb_energy_fj": 40.0}
    return {**values, **changes}


def test_negative_current_fails():
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    with pytest.raises(bench.BenchError, match="i_ml_ua"):
        charge.line_figures(condition, [line(i_ml_ua=-19.0)], sizes())


def test_negative_kick_figures_fail():
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    assert charge.line_figures(condition, [line(kick_recovery_ns=0.0)], sizes())["kick_recovery_ns"] == 0
    with pytest.raises(bench.BenchError, match="kick_mv"):
        charge.line_figures(condition, [line(kick_mv=-0.001)], sizes())
    with pytest.raises(bench.BenchError, match="hold_recovery_ns"):
        charge.line_figures(condition, [line(hold_recovery_ns=-1.0)], sizes())


def test_negative_energy_fails():
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    for name in ("cancel_energy_fj", "chgb_energy_fj"):
        with pytest.raises(bench.BenchError, match=name):
            charge.line_figures(condition, [line(**{name: -0.1})], sizes())


@pytest.mark.parametrize("ratio", [0.95, 1.05])
def test_race_current_ratio_at_its_limits_passes(ratio):
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    assert charge.line_figures(condition, [line(race_current_ratio=ratio)], sizes())["race_current_ratio"] == ratio


@pytest.mark.parametrize("ratio", [0.9499, 1.0501, 1.3])
def test_race_current_ratio_past_its_limits_fails(ratio):
    condition = spec.Corner("ff_hot", "ff", 1.08, 125.0)
    with pytest.raises(bench.BenchError, match="race_current_ratio = .* at ff_hot is outside 0.95 to 1.05"):
        charge.line_figures(condition, [line(race_current_ratio=ratio)], sizes())


def test_missing_comparator_input_fails(tmp_path):
    table = tmp_path / "table.toml"
    table.write_text('[[condition]]\nname = "ss_hot"\n')
    with pytest.raises(bench.BenchError, match="comparator_input_cap_ff at tt"):
        charge.comparator_input_ff(spec.Corner("tt", "tt", 1.08, 27.0), table)


def test_source_on_vdd_and_switch_on_the_line():
    devices = {device.name: device for device in charge.charge_devices(sizes())}
    assert devices["source"].source == "vdd" and devices["source"].gate == "vbias"
    assert devices["switch"].drain == "ml" and devices["switch"].gate == "chgb"
    assert devices["hold"].model == kit.NMOS and devices["hold"].gate == "pre"


def test_cancel_channel_rises_as_the_switch_closes():
    devices = {device.name: device for device in charge.charge_devices(sizes())}
    cancel = devices["cancel"]
    assert cancel.model == kit.PMOS and cancel.gate == "vbias"
    assert cancel.drain == cancel.source == "cancel" and cancel.bulk == "vdd"
    for name in ("inverter_n", "inverter_p"):
        assert devices[name].gate == "chgb" and devices[name].drain == "cancel"
    assert devices["inverter_n"].source == "vss" and devices["inverter_p"].source == "vdd"
