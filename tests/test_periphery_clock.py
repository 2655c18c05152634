from pathlib import Path

import pytest

from tcam import equations, spec
from tcam.periphery import bench, clock
from tcam.periphery.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"


def conditions():
    return spec.load_limits(LIMITS).conditions()


def known_deck(tmp_path, monkeypatch, edit=lambda text: text):
    """The known circuit closed by the clock bench's own control block."""
    circuit = (CASES / "periphery_clock_known.sp").read_text().replace(".end\n", "")
    folder = tmp_path / "decks"
    folder.mkdir()
    (folder / "known.sp").write_text(edit(circuit) + bench.control_section(bench.BENCH_FOLDER / "clock.sp")
                                     + "\n.end\n")
    monkeypatch.setattr(bench, "BENCH_FOLDER", folder)
    deck = bench.Bench("clock", "known.sp", clock.PRINTS, ("tt",), fields=clock.fields, figures=clock.figures)
    grouped = bench.run([deck], conditions(), spec.load_sizes(SIZES), equations.load_lines(LINES),
                        tmp_path / "runs", workers=1)
    return bench.figures([deck], conditions(), spec.load_sizes(SIZES), grouped)["clock"]["tt"]


def test_measurements_on_known_pulses(tmp_path, monkeypatch):
    values = known_deck(tmp_path, monkeypatch)
    assert values["clock_pre_ps"] == pytest.approx(120, abs=1)
    assert values["clock_pre_rise_ps"] == pytest.approx(120, abs=1)
    assert values["clock_clk_ps"] == pytest.approx(90, abs=1)
    assert values["clock_chgb_ps"] == pytest.approx(150, abs=1)
    assert values["clock_release_ps"] == pytest.approx(150, abs=1)
    assert values["clock_charge_off_ps"] == pytest.approx(60, abs=1)
    assert values["clock_energy_fj"] == pytest.approx(25 * 1.08 ** 2, rel=0.02)
    assert values["clock_input_ff"] == pytest.approx(3, rel=0.02)


def test_a_pre_that_rises_at_the_release_fails(tmp_path, monkeypatch):
    swapped = lambda text: text.replace("Vpre pre 0 pulse({supply} 0 1.12n", "Vpre pre 0 pulse(0 {supply} 1.12n")
    with pytest.raises(BenchError):
        known_deck(tmp_path, monkeypatch, swapped)


def test_a_chgb_that_never_rises_fails(tmp_path, monkeypatch):
    stuck = lambda text: text.replace("Vchgb chgb 0 pulse({supply} 0 1.15n 30p 30p 0.68n 4n)",
                                      "Vchgb chgb 0 pwl(0 {supply} 1.15n {supply} 1.18n 0)")
    with pytest.raises(BenchError):
        known_deck(tmp_path, monkeypatch, stuck)


def printed(**changes):
    values = {"clock_release_ps": 150.0, "clock_pre_ps": 120.0, "clock_chgb_ps": 150.0, "clock_charge_off_ps": 60.0,
              "clock_clk_ps": 90.0, "clock_pre_rise_ps": 120.0, "clock_energy_fj": 30.0, "clock_input_ff": 3.0}
    values.update(changes)
    return values


def test_figures_take_the_later_edge_in_either_order():
    tt = spec.load_limits(LIMITS).corner("tt")
    assert clock.figures(tt, [printed()], None)["clock_release_ps"] == 150.0
    later_pre = printed(clock_pre_ps=170.0, clock_release_ps=170.0)
    assert clock.figures(tt, [later_pre], None)["clock_release_ps"] == 170.0
    with pytest.raises(BenchError, match="not the later"):
        clock.figures(tt, [printed(clock_release_ps=120.0)], None)


@pytest.mark.parametrize("name", ["clock_energy_fj", "clock_charge_off_ps"])
def test_figures_refuse_a_figure_that_is_not_positive(name):
    tt = spec.load_limits(LIMITS).corner("tt")
    with pytest.raises(BenchError, match=f"{name} = -1"):
        clock.figures(tt, [printed(**{name: -1.0})], None)


def test_figures_refuse_two_runs():
    tt = spec.load_limits(LIMITS).corner("tt")
    with pytest.raises(BenchError, match="2 runs"):
        clock.figures(tt, [printed(), printed()], None)


def test_prediction_by_hand():
    device = {"nmos_cgg_ff_per_um": 2.0, "pmos_cgg_ff_per_um": 1.6, "fo4_ps": 40.0}
    sizes = spec.load_sizes(SIZES)
    precharge, switch = sizes.part("precharge", "w")["w"], sizes.part("charge", "switch_w")["switch_w"]
    found = clock.expected(device, sizes, 1.2, 150.0)
    # 17 precharge and switch gates and two wires of 8 fF, 18 fF of clk wire and 16 driver clk inputs
    # of 1.61 fF, 35% more for the buffers themselves, and the 17 kick-cancel inverters on chgb
    load = 17 * (2.0 * precharge + 1.6 * switch) + 16.0 + 18.0 + 16 * 1.61
    assert found["clock_energy_fj"] == pytest.approx((1.35 * load + 17 * 1.39) * 1.44, rel=1e-9)
    assert found["clock_charge_off_ps"] == 40.0 and found["clock_release_ps"] == 150.0
    prediction = bench.predicted_at(bench.load_prediction(ROOT / "design" / "prediction.toml"), "tt")
    assert clock.predicted("tt", prediction, sizes, ROOT / "design" / "device_table.toml")["clock_release_ps"] \
        == prediction["release_ps"]


def test_bench_at_tt(tmp_path):
    deck = clock.BENCHES[0]
    grouped = bench.run([deck], conditions(), spec.load_sizes(SIZES), equations.load_lines(LINES), tmp_path,
                        quick=True, workers=1)
    values = bench.figures([deck], conditions(), spec.load_sizes(SIZES), grouped)["clock"]["tt"]
    assert 20 < values["clock_release_ps"] < 200
    assert 20 < values["clock_charge_off_ps"] < 200
    assert values["clock_energy_fj"] > 0


def test_gate_load_of_a_known_subcircuit():
    text = (".subckt load clk out vdd vss\n"
            "Xa out clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1\n"
            "Xb out clk vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1\n"
            "Xc vss out clk vss sg13_lv_nmos w=4u l=0.13u ng=1\n"
            ".ends load\n")
    device = {"nmos_cgg_ff_per_um": 2.0, "pmos_cgg_ff_per_um": 1.5}
    # the third device has clk on its source, not its gate
    assert clock.gate_load_ff(text, "clk", device) == pytest.approx(2.0 * 0.5 + 1.5 * 1.0 * 2)
    assert clock.gate_load_ff(text, "out", device) == pytest.approx(2.0 * 4)


def test_gate_load_refuses_a_device_without_sizes():
    with pytest.raises(BenchError, match="no readable w and l"):
        clock.gate_load_ff("Xa out clk vss vss sg13_lv_nmos w=0.5u ng=1\n", "clk", {"nmos_cgg_ff_per_um": 2.0})
