import math
import re
from pathlib import Path

import pytest

from tcam import equations, kit, periphery, simulate, spec
from tcam.benches import bench, charge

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
    assert 0.1 < found["kick_mv_2"] < found["kick_mv_17"] < 20
    assert 1.0 <= found["race_current_ratio_2"] < found["race_current_ratio_17"] <= 1.05
    assert 0 <= found["kick_recovery_ns"] < 1
    assert 0 <= found["hold_recovery_ns"] < 1500
    assert 5 < found["chgb_energy_fj"] < 50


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
    # 40 fF of kick in all onto 1.04 pF swung by 1.08 V, 10 fF of it in the race of two, back through 50 kOhm
    kick_mv = 1080 * 0.04 / 1.04
    assert values["kick_mv_17"] == pytest.approx(kick_mv, rel=0.02)
    assert values["kick_mv_2"] == pytest.approx(kick_mv / 4, rel=0.02)
    assert values["race_current_ratio_17"] == pytest.approx(1.0, rel=0.01)
    assert values["race_current_ratio_2"] == pytest.approx(1.0, rel=0.01)
    assert values["kick_recovery_ns"] == 0
    assert values["hold_recovery_ns"] == pytest.approx(52 * math.log(kick_mv), rel=0.02)
    # 17 lines and 10 fF charged to 1.08 V
    assert values["chgb_energy_fj"] == pytest.approx(17 * 1.08 * 10 * 1.08, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("periphery_charge_missing.out", "printed 0 'replica_ua' lines"),
    ("periphery_charge_missing_ratio.out", "printed 0 'race_current_ratio_17' lines"),
    ("periphery_charge_garbled.out", "precharge_ps = 'unsettled'"),
    ("periphery_charge_garbled_ratio.out", "race_current_ratio_2 = '1.0.05'"),
])
def test_bad_print_fails(case, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        simulate.printed((CASES / case).read_text(), BENCH.prints, bench.BenchError, case)


def line(**changes):
    values = {"i_ml_ua": 19.0, "i_level_ua": 19.0, "replica_ua": 20.0, "level_ratio": 0.95, "precharge_ps": 800,
              "kick_mv_2": 0.9, "kick_mv_17": 7.5, "race_current_ratio_2": 1.005, "race_current_ratio_17": 1.04,
              "kick_recovery_ns": 0.1, "hold_recovery_ns": 740.0, "chgb_energy_fj": 9.8}
    return {**values, **changes}


def test_negative_current_fails():
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    with pytest.raises(bench.BenchError, match="i_ml_ua"):
        charge.line_figures(condition, [line(i_ml_ua=-19.0)], sizes())


@pytest.mark.parametrize("name", ["kick_mv_2", "kick_mv_17", "kick_recovery_ns", "hold_recovery_ns", "chgb_energy_fj"])
def test_negative_kick_and_energy_figures_fail(name):
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    assert charge.line_figures(condition, [line(**{name: 0.0})], sizes())[name] == 0
    with pytest.raises(bench.BenchError, match=f"{name} = -0.001 at tt cannot be negative"):
        charge.line_figures(condition, [line(**{name: -0.001})], sizes())


@pytest.mark.parametrize("name", ["race_current_ratio_2", "race_current_ratio_17"])
@pytest.mark.parametrize("ratio", [0.95, 1.05])
def test_race_current_ratio_at_its_limits_passes(name, ratio):
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    assert charge.line_figures(condition, [line(**{name: ratio})], sizes())[name] == ratio


@pytest.mark.parametrize("name", ["race_current_ratio_2", "race_current_ratio_17"])
@pytest.mark.parametrize("ratio", [0.9499, 1.0501, 1.3])
def test_race_current_ratio_past_its_limits_fails(name, ratio):
    condition = spec.Corner("ff_hot", "ff", 1.08, 125.0)
    with pytest.raises(bench.BenchError, match=f"^{name} = {ratio:.5g} at ff_hot is outside 0.95 to 1.05"):
        charge.line_figures(condition, [line(**{name: ratio})], sizes())


@pytest.mark.parametrize("two, seventeen, named, passed", [
    (1.0501, 1.02, "race_current_ratio_2", "race_current_ratio_17"),
    (1.02, 1.0501, "race_current_ratio_17", "race_current_ratio_2"),
    (0.9499, 1.0, "race_current_ratio_2", "race_current_ratio_17"),
    (1.0, 0.9499, "race_current_ratio_17", "race_current_ratio_2"),
])
def test_unequal_ratios_name_the_one_outside(two, seventeen, named, passed):
    condition = spec.Corner("ff_cold", "ff", 1.08, -40.0)
    with pytest.raises(bench.BenchError) as error:
        charge.line_figures(condition, [line(race_current_ratio_2=two, race_current_ratio_17=seventeen)], sizes())
    assert named in str(error.value) and passed not in str(error.value)


def test_both_ratios_outside_are_both_named():
    condition = spec.Corner("ss_hot", "ss", 1.08, 125.0)
    both = "race_current_ratio_2 = 1.06 and race_current_ratio_17 = 1.3 at ss_hot are outside"
    with pytest.raises(bench.BenchError, match=both):
        charge.line_figures(condition, [line(race_current_ratio_2=1.06, race_current_ratio_17=1.3)], sizes())


def test_missing_comparator_input_fails(tmp_path):
    table = tmp_path / "table.toml"
    table.write_text('[[condition]]\nname = "ss_hot"\n')
    with pytest.raises(bench.BenchError, match="comparator_input_cap_ff at tt"):
        charge.comparator_input_ff(spec.Corner("tt", "tt", 1.08, 27.0), table)


def test_source_on_vdd_and_switch_on_the_line():
    devices = {device.name: device for device in periphery.charge.charge_devices(sizes())}
    assert devices["source"].source == "vdd" and devices["source"].gate == "vbias"
    assert devices["switch"].drain == "ml" and devices["switch"].gate == "chgb"
    assert devices["hold"].model == kit.NMOS and devices["hold"].gate == "pre"


def test_nothing_switched_on_vbias():
    devices = periphery.charge.charge_devices(sizes())
    assert sorted(device.name for device in devices) == ["hold", "source", "switch"]
    on_vbias = [device.name for device in devices if "vbias" in (device.drain, device.gate, device.source)]
    assert on_vbias == ["source"]
    text = periphery.charge.subckts(sizes())[0]
    body = [line for line in text.splitlines() if not line.startswith(".")]
    assert body and all(re.search(rf"\b({kit.NMOS}|{kit.PMOS})\b", line) for line in body)
    assert " m=" not in text


def test_vbias_capacitors_are_pmos_from_vbias_to_vdd():
    table = sizes().periphery["bias"]
    capacitors = [device for device in periphery.bias.bias_devices(sizes()) if device.name.startswith("bias_cap")]
    assert len(capacitors) == table["bias_cap_devices"]
    assert all(device.model == kit.PMOS and device.gate == "vbias" and device.drain == device.source == "vdd"
               and device.bulk == "vdd" for device in capacitors)
    assert {(device.w, device.l) for device in capacitors} == {(table["bias_cap_w"], table["bias_cap_l"])}
