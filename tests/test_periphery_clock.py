import re
from pathlib import Path

import pytest

from tcam import devices, equations, kit, periphery, simulate, spec
from tcam.benches import bench, clock
from tcam.benches.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"
TABLE = ROOT / "design" / "device_table.toml"


def conditions():
    return spec.load_limits(LIMITS).conditions()


def tt():
    return spec.load_limits(LIMITS).corner("tt")


def clock_devices():
    text = periphery.clock.subckts(spec.load_sizes(SIZES))[0]
    lines = text.splitlines()
    return lines, {line.split()[0][1:]: line.split()[1:6] for line in lines[1:-1]}


# CIRCUIT
def test_ports_and_kit_devices_only():
    lines, _ = clock_devices()
    assert lines[0] == ".subckt tcam_clock " + " ".join(periphery.clock.PORTS)
    assert periphery.clock.PORTS == ("clk_in", "strobeb", "clk", "pre", "chgb", "vdd", "vss")
    assert lines[-1] == ".ends tcam_clock"
    assert all(re.search(rf" ({kit.NMOS}|{kit.PMOS}) w=\S+u l=\S+u ng=1$", line) for line in lines[1:-1])
    assert not any(" m=" in line for line in lines)


def test_pin_buffer_release_and_clk_stages():
    _, found = clock_devices()
    assert sorted(found) == sorted(["pin_n", "pin_p", "buffer_n", "buffer_p", "pre_n", "pre_p", "nand_na", "nand_nb",
                                    "nand_pa", "nand_pb", "clk_n", "clk_p"])
    # the CLK pin sees the pin inverter only
    assert sorted(name for name, nets in found.items() if nets[1] == "clk_in") == ["pin_n", "pin_p"]
    assert {name for name, nets in found.items() if nets[1] == "clk_in_b"} == {"buffer_n", "buffer_p", "clk_n", "clk_p"}
    assert {name for name, nets in found.items() if nets[1] == "clk_buffered"} == {"pre_n", "pre_p", "nand_na",
                                                                                    "nand_pa"}
    # strobeb next to the rail in the NAND's stack
    assert found["nand_na"][:3] == ["chgb", "clk_buffered", "nand_x"]
    assert found["nand_nb"][:3] == ["nand_x", "strobeb", "vss"]
    assert {found[name][0] for name in ("pre_n", "pre_p")} == {"pre"}
    assert {found[name][0] for name in ("clk_n", "clk_p")} == {"clk"}


def test_sizes_come_from_the_clock_table():
    sizes = spec.load_sizes(SIZES)
    table = sizes.part("clock", *periphery.clock.KEYS)
    text = periphery.clock.subckts(sizes)[0]
    pin_n = next(line for line in text.splitlines() if line.startswith("Xpin_n "))
    assert f"w={table['pin_n_w']:g}u" in pin_n and f"l={table['l']:g}u" in pin_n


# MEASUREMENT LINES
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
    assert values["clock_pin_buffer_ps"] == pytest.approx(40, abs=1)
    assert values["clock_pre_ps"] == pytest.approx(120, abs=1)
    assert values["clock_pre_rise_ps"] == pytest.approx(120, abs=1)
    assert values["clock_clk_ps"] == pytest.approx(90, abs=1)
    assert values["clock_clk_fall_ps"] == pytest.approx(90, abs=1)
    assert values["clock_chgb_ps"] == pytest.approx(150, abs=1)
    assert values["clock_release_ps"] == pytest.approx(150, abs=1)
    assert values["clock_charge_off_ps"] == pytest.approx(60, abs=1)
    assert values["clock_energy_fj"] == pytest.approx(100 * 1.08 ** 2, rel=0.02)
    assert values["clock_pre_load_ff"] == pytest.approx(20, rel=0.02)
    assert values["clock_chgb_load_ff"] == pytest.approx(15, rel=0.02)
    assert values["clock_clk_load_ff"] == pytest.approx(40, rel=0.02)
    assert values["clock_internal_ff"] == pytest.approx(25, abs=2)
    assert values["clock_strobe_input_ff"] == pytest.approx(4, rel=0.02)
    assert values["clock_input_ff"] == pytest.approx(3, rel=0.02)


def test_a_pre_that_rises_at_the_release_fails(tmp_path, monkeypatch):
    swapped = lambda text: text.replace("Vpre pre vss pulse({supply} 0 1.12n", "Vpre pre vss pulse(0 {supply} 1.12n")
    with pytest.raises(BenchError):
        known_deck(tmp_path, monkeypatch, swapped)


def test_a_chgb_that_never_rises_fails(tmp_path, monkeypatch):
    stuck = lambda text: text.replace("Vchgb chgb vss pulse({supply} 0 1.15n 30p 30p 0.68n 4n)",
                                      "Vchgb chgb vss pwl(0 {supply} 1.15n {supply} 1.18n 0)")
    with pytest.raises(BenchError):
        known_deck(tmp_path, monkeypatch, stuck)


def test_loads_larger_than_the_supply_charge_fail(tmp_path, monkeypatch):
    heavy = lambda text: text.replace("Ctop top vss 100f", "Ctop top vss 60f")
    with pytest.raises(BenchError, match="below its loads"):
        known_deck(tmp_path, monkeypatch, heavy)


# FIGURES
def printed(**changes):
    values = {"clock_pin_buffer_ps": 40.0, "clock_release_ps": 150.0, "clock_pre_ps": 120.0, "clock_chgb_ps": 150.0,
              "clock_clk_ps": 90.0, "clock_charge_off_ps": 60.0, "clock_pre_rise_ps": 120.0,
              "clock_clk_fall_ps": 90.0, "clock_energy_fj": 100 * 1.08 ** 2, "clock_pre_load_ff": 20.0,
              "clock_chgb_load_ff": 15.0, "clock_clk_load_ff": 40.0, "clock_strobe_input_ff": 4.0,
              "clock_input_ff": 3.0}
    values.update(changes)
    return values


def test_printed_lines_parse_and_a_missing_or_garbled_line_fails():
    text = "\n".join(f"{name} = {value}" for name, value in printed().items())
    assert simulate.printed(text, clock.PRINTS, BenchError, "a case") == printed()
    with pytest.raises(BenchError, match="0 'clock_pin_buffer_ps' lines"):
        simulate.printed(text.replace("clock_pin_buffer_ps", "clock_pin_ps"), clock.PRINTS, BenchError, "a case")
    with pytest.raises(BenchError, match="not a number"):
        simulate.printed(text.replace("= 40.0", "= 4o.0"), clock.PRINTS, BenchError, "a case")


def test_figures_take_the_later_edge_in_either_order():
    assert clock.figures(tt(), [printed()], None)["clock_release_ps"] == 150.0
    assert clock.figures(tt(), [printed()], None)["clock_release_stage_ps"] == 110.0
    later_pre = printed(clock_pre_ps=170.0, clock_release_ps=170.0)
    assert clock.figures(tt(), [later_pre], None)["clock_release_ps"] == 170.0
    with pytest.raises(BenchError, match="not the later"):
        clock.figures(tt(), [printed(clock_release_ps=120.0)], None)


def test_figures_give_the_capacitance_beyond_the_loads():
    assert clock.figures(tt(), [printed()], None)["clock_internal_ff"] == pytest.approx(25.0)
    assert clock.figures(tt(), [printed(clock_energy_fj=75.1 * 1.08 ** 2)], None)["clock_internal_ff"] \
        == pytest.approx(0.1)
    with pytest.raises(BenchError, match="below its loads"):
        clock.figures(tt(), [printed(clock_energy_fj=74.9 * 1.08 ** 2)], None)


def test_a_pin_buffer_slower_than_the_release_fails():
    assert clock.figures(tt(), [printed(clock_pin_buffer_ps=119.0)], None)["clock_pin_buffer_ps"] == 119.0
    with pytest.raises(BenchError, match="after the release"):
        clock.figures(tt(), [printed(clock_pin_buffer_ps=121.0)], None)


@pytest.mark.parametrize("name", ["clock_energy_fj", "clock_charge_off_ps", "clock_pin_buffer_ps",
                                  "clock_strobe_input_ff"])
def test_figures_refuse_a_figure_that_is_not_positive(name):
    with pytest.raises(BenchError, match=f"{name} = -1"):
        clock.figures(tt(), [printed(**{name: -1.0})], None)


def test_figures_refuse_a_missing_value():
    values = printed()
    del values["clock_strobe_input_ff"]
    with pytest.raises(BenchError, match="gives no clock_strobe_input_ff"):
        clock.figures(tt(), [values], None)


def test_figures_refuse_two_runs():
    with pytest.raises(BenchError, match="2 runs"):
        clock.figures(tt(), [printed(), printed()], None)


def test_bench_runs_at_the_four_corners():
    assert clock.BENCHES[0].conditions == ("tt", "ss_hot", "ff_cold", "ff_hot")
    assert clock.BENCHES[0].quick == ("tt",)


# PREDICTION
def test_prediction_by_hand():
    device = {"nmos_cgg_ff_per_um": 2.0, "pmos_cgg_ff_per_um": 1.6, "fo4_ps": 40.0}
    sizes = spec.load_sizes(SIZES)
    precharge, switch = sizes.part("precharge", "w")["w"], sizes.part("charge", "switch_w")["switch_w"]
    found = clock.expected(device, sizes, 1.2, 60.0, 90.0)
    # 17 precharge and switch gates each with 8 fF of wire, the switch gates at the share they draw,
    # 18 fF of clk wire and the 16 drivers' clk inputs
    pre, chgb = 17 * 2.0 * precharge + 8.0, 17 * equations.SWITCH_GATE_SHARE * 1.6 * switch + 8.0
    clk = 18.0 + 16 * equations.DRIVER_CLK_FF
    assert found["clock_pre_load_ff"] == pytest.approx(pre) and found["clock_chgb_load_ff"] == pytest.approx(chgb)
    assert found["clock_clk_load_ff"] == pytest.approx(clk)
    assert found["clock_energy_fj"] == pytest.approx((pre + chgb + clk + equations.CLOCK_INTERNAL_FF) * 1.44,
                                                     rel=1e-9)
    assert found["clock_pin_buffer_ps"] == 60.0 and found["clock_release_ps"] == 150.0
    assert found["clock_release_stage_ps"] == 90.0
    assert found["clock_charge_off_ps"] == 40.0 and found["clock_input_ff"] == equations.CLK_PIN_FF


def test_prediction_takes_the_release_from_the_pin():
    prediction = bench.predicted_at(bench.load_prediction(ROOT / "design" / "prediction.toml"), "tt")
    found = clock.predicted("tt", prediction, spec.load_sizes(SIZES), TABLE)
    assert found["clock_release_ps"] == pytest.approx(prediction["pin_buffer_ps"] + prediction["release_ps"])


def test_a_prediction_without_the_pin_buffer_fails():
    with pytest.raises(BenchError, match="has no pin_buffer_ps"):
        clock.predicted("tt", {"vdd": 1.08, "release_ps": 90.0}, spec.load_sizes(SIZES), TABLE)


# BENCH
def test_bench_at_tt(tmp_path):
    deck = clock.BENCHES[0]
    grouped = bench.run([deck], conditions(), spec.load_sizes(SIZES), equations.load_lines(LINES), tmp_path,
                        quick=True, workers=1)
    values = bench.figures([deck], conditions(), spec.load_sizes(SIZES), grouped)["clock"]["tt"]
    assert 20 < values["clock_pin_buffer_ps"] < values["clock_release_ps"] < 250
    assert 20 < values["clock_charge_off_ps"] < 200
    assert 0 < values["clock_input_ff"] < 5
    assert 0 < values["clock_internal_ff"] < values["clock_energy_fj"] / 1.08 ** 2


# DRIVER LOAD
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


def test_driver_text_needs_exactly_one_driver(monkeypatch):
    monkeypatch.setattr(clock.driver, "subckts", lambda sizes: [".subckt tcam_sl_driver_unshared a\n.ends\n"])
    with pytest.raises(BenchError, match="0 tcam_sl_driver"):
        clock.driver_text(None)


def test_fields_give_the_sixteen_drivers_gates_on_clk():
    sizes = spec.load_sizes(SIZES)
    found = clock.fields(tt(), sizes, None, TABLE)
    device = devices.load_table(TABLE).condition("tt")
    assert found["driver_clk_ff"] == pytest.approx(16 * clock.gate_load_ff(clock.driver_text(sizes), "clk", device))
    assert found["wire_ff"] == equations.CONTROL_WIRE_FF and found["clk_wire_ff"] == equations.CLK_WIRE_FF
