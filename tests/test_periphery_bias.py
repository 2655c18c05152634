import dataclasses
import math
import re
from pathlib import Path

import pytest

from tcam import equations, kit, periphery, simulate, spec
from tcam.benches import bench, bias

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = bench.BENCH_FOLDER / "bias.sp"
BENCH = bias.BENCHES[0]


def sizes():
    return spec.load_sizes(ROOT / "design" / "sizes.toml")


def known_run(tmp_path, case):
    text = (CASES / case).read_text() + bench.control_section(DECK) + ".end\n"
    outputs = simulate.run_batch({case: (tmp_path / case, text)}, bench.BenchError, workers=1)
    return outputs[case]


def test_quick_run_at_tt_settles_near_the_target(tmp_path):
    limits = spec.load_limits(ROOT / "signoff" / "tcam.limits.toml")
    lines = equations.load_lines(ROOT / "design" / "line_caps.toml")
    grouped = bench.run(bias.BENCHES, limits.conditions(), sizes(), lines, tmp_path, quick=True, workers=1)
    found = bench.figures(bias.BENCHES, limits.conditions(), sizes(), grouped)["bias"]["tt"]
    assert 0.12 < found["vref_v"] < 0.18
    assert 0.6 < found["vdet_v"] / found["vref_v"] < 0.76
    assert 0.55 < found["k"] < 0.75
    assert 10 < found["line_ua"] < 30
    assert 0 < found["static_ua"] < 10
    assert 0 <= found["startup_ns"] < 200
    assert 0 <= found["bias_startup_ns"] < 3000
    assert sizes().part("bias", "vref_cap_pf")["vref_cap_pf"] <= found["vref_cap_pf"] < 1.5
    assert 2 < found["vbias_cap_pf"] < 6


def test_known_sink_charging_time_and_capacitor(tmp_path):
    values = simulate.printed(known_run(tmp_path, "periphery_bias_known.sp"), BENCH.prints, bench.BenchError, "known")
    assert values["static_ua"] == pytest.approx(5.0, rel=0.01)
    assert values["startup_ns"] == pytest.approx(500 * math.log(100), rel=0.02)
    assert values["bias_startup_ns"] == pytest.approx(250 * math.log(100), rel=0.02)
    assert values["k"] == pytest.approx(0.1 / 0.15, rel=0.01)
    assert values["line_ua"] == pytest.approx(10.0, rel=0.01)
    assert values["vref_cap_pf"] == pytest.approx(1.0, rel=0.01)
    assert values["vbias_cap_pf"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("case", ["periphery_bias_probe_elsewhere.sp", "periphery_bias_probe_bias_elsewhere.sp"])
def test_probe_that_misses_its_node_fails(tmp_path, case):
    with pytest.raises(bench.BenchError, match="divide"):
        simulate.printed(known_run(tmp_path, case), BENCH.prints, bench.BenchError, "elsewhere")


@pytest.mark.parametrize("case, name", [("periphery_bias_unsettled.sp", "startup_ns"),
                                        ("periphery_bias_bias_unsettled.sp", "bias_startup_ns")])
def test_unsettled_node_prints_no_number(tmp_path, case, name):
    output = known_run(tmp_path, case)
    with pytest.raises(bench.BenchError, match=f"^{name} = 'unsettled'.*not a number"):
        simulate.printed(output, BENCH.prints, bench.BenchError, "unsettled")


@pytest.mark.parametrize("case, message", [
    ("periphery_bias_missing.out", "printed 0 'static_ua' lines"),
    ("periphery_bias_missing_cap.out", "printed 0 'vbias_cap_pf' lines"),
    ("periphery_bias_missing_line.out", "printed 0 'line_ua' lines"),
    ("periphery_bias_garbled.out", "static_ua = '5.2.57'"),
])
def test_bad_print_fails(case, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        simulate.printed((CASES / case).read_text(), BENCH.prints, bench.BenchError, case)


def settled(**changes):
    values = {"vref_v": 0.15, "vdet_v": 0.102, "vbias_v": 0.42, "k": 0.65, "line_ua": 20.0, "static_ua": 5.0, "startup_ns": 150,
              "bias_startup_ns": 1900, "vref_cap_pf": 0.8, "vbias_cap_pf": 3.6}
    return {**values, **changes}


def test_loop_that_never_started_fails():
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    values = settled(vref_v=0.002, vdet_v=0.001, vbias_v=1.07, static_ua=0.1, startup_ns=0)
    with pytest.raises(bench.BenchError, match="did not start"):
        bias.settled_figures(condition, [values], sizes())


def test_static_energy_over_the_cycle():
    condition = spec.Corner("tt", "tt", 1.08, 27.0)
    found = bias.settled_figures(condition, [settled()], sizes())
    assert found["static_energy_fj"] == pytest.approx(5.0 * 1.08 * 3.80)


def test_hold_capacitance_at_its_least():
    condition = spec.Corner("ss_hot", "ss", 1.08, 125.0)
    least = sizes().part("bias", "vref_cap_pf")["vref_cap_pf"]
    assert bias.settled_figures(condition, [settled(vref_cap_pf=least + 0.001)], sizes())["vref_cap_pf"] > least
    with pytest.raises(bench.BenchError, match="under the 0.7 pF"):
        bias.settled_figures(condition, [settled(vref_cap_pf=least - 0.001)], sizes())
    with pytest.raises(bench.BenchError, match="under the 0.7 pF"):
        bias.settled_figures(condition, [settled(vref_cap_pf=-0.8)], sizes())


def test_vbias_capacitance_must_be_positive():
    condition = spec.Corner("ff_cold", "ff", 1.08, -40.0)
    assert bias.settled_figures(condition, [settled(vbias_cap_pf=0.001)], sizes())["vbias_cap_pf"] == 0.001
    for value in (0.0, -3.6):
        with pytest.raises(bench.BenchError, match="vbias carries .* pF at ff_cold: the probe did not reach it"):
            bias.settled_figures(condition, [settled(vbias_cap_pf=value)], sizes())


def test_vbias_capacitors_have_their_own_sizes():
    table = dict(sizes().periphery["bias"], bias_cap_w=2.0, bias_cap_l=0.5, bias_cap_devices=3)
    changed = dataclasses.replace(sizes(), periphery={**sizes().periphery, "bias": table})
    devices = periphery.bias.bias_devices(changed)
    capacitors = [device for device in devices if device.name.startswith("bias_cap")]
    holds = [device for device in devices if device.name.startswith("vref_cap")]
    assert [(device.w, device.l) for device in capacitors] == [(2.0, 0.5)] * 3
    assert {(device.w, device.l) for device in holds} == {(table["vref_cap_w"], table["vref_cap_l"])}


def test_taps_out_of_order_are_refused():
    table = dict(sizes().periphery["bias"], detector_stacks=21)
    with pytest.raises(spec.SizesError, match="detector_stacks < vref_stacks"):
        periphery.bias.reference_chain(table)


def test_chain_taps_and_stack_count():
    table = sizes().periphery["bias"]
    chain = periphery.bias.reference_chain(table)
    assert len(chain) == 2 * table["loop_stacks"]
    below_vref = [device for device in chain if device.source == "reference"]
    below_detector = [device for device in chain if device.source == "vdet"]
    assert len(below_vref) == 1 and len(below_detector) == 1
    assert all(device.gate == "vdd" and device.w == table["replica_w"] for device in chain)


def test_output_branch_repeats_the_wide_side():
    table = sizes().periphery["bias"]
    devices = periphery.bias.bias_devices(sizes())
    loop = [device for device in devices if device.name.startswith("pair")]
    output = [device for device in devices if device.name.startswith("output_pair")]
    output_chain = [device for device in devices if device.name.startswith("output_stack")]
    assert len(output) == len(loop) == table["pair_ratio"]
    assert {(device.gate, device.w, device.l) for device in output} == {(device.gate, device.w, device.l) for device in loop}
    assert all(device.drain == "vbias" for device in output) and all(device.drain == "loop_bias" for device in loop)
    assert len(output_chain) == 2 * table["loop_stacks"]
    assert not any("reference" in (device.drain, device.source) or "vdet" in (device.drain, device.source)
                   for device in output_chain)


def test_no_ideal_element_in_the_cell():
    text = periphery.bias.subckts(sizes())[0]
    body = [line for line in text.splitlines() if not line.startswith(".")]
    assert body and all(re.search(rf"\b({kit.NMOS}|{kit.PMOS})\b", line) for line in body)
    assert " m=" not in text
