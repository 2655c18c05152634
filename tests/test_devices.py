import math
import re
import shutil
import types
from pathlib import Path

import pytest

from tcam import devices, simulate, spec
from tcam.cli import main
from tcam.devices import DeviceTableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECKS = ROOT / "benches" / "characterize"
TABLE = ROOT / "design" / "device_table.toml"
SIZES = ROOT / "design" / "sizes.toml"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
TT = spec.Corner("tt", "tt", 1.08, 27.0)


def good_logs():
    return {job: (CASES / f"devices_{job}_good.out").read_text() for job in devices.PRINTED}


# MISMATCH COEFFICIENTS
def test_mismatch_of_the_kit():
    # .param lines of the kit's library: 0.0039 V um, 0.005 um, 4 nm and 2 nm; 0.0022, 0.0033
    assert devices.read_mismatch() == {
        "nmos_avt_mv_um": 3.9, "nmos_abeta_pct_um": 0.5, "nmos_dw_nm": 4.0, "nmos_dl_nm": 2.0,
        "pmos_avt_mv_um": 2.2, "pmos_abeta_pct_um": 0.33, "pmos_dw_nm": 4.0, "pmos_dl_nm": 2.0}


def test_mismatch_of_a_copy():
    assert devices.read_mismatch(CASES / "devices_mismatch_good.lib") == {
        "nmos_avt_mv_um": 4.5, "nmos_abeta_pct_um": 0.6, "nmos_dw_nm": 5.0, "nmos_dl_nm": 3.0,
        "pmos_avt_mv_um": 2.5, "pmos_abeta_pct_um": 0.4, "pmos_dw_nm": 6.0, "pmos_dl_nm": 1.0}


@pytest.mark.parametrize("case, message", [
    ("devices_mismatch_missing.lib", "0 '.param sg13g2_lv_pmos_factuo_mm' lines"),
    ("devices_mismatch_doubled.lib", "2 '.param sg13g2_lv_nmos_factuo_mm' lines"),
    ("devices_mismatch_garbled.lib", "sg13g2_lv_nmos_dl_mm = '3e-9x'.*not a number"),
    ("devices_mismatch_empty.lib", "sg13g2_lv_pmos_delvto_mm = ''.*not a number"),
    ("devices_mismatch_zero.lib", "sg13g2_lv_nmos_delvto_mm = 0 is not a positive"),
    ("devices_mismatch_absent.lib", "does not exist"),
])
def test_mismatch_refused(case, message):
    with pytest.raises(DeviceTableError, match=message) as caught:
        devices.read_mismatch(CASES / case)
    assert case in str(caught.value)


# DECKS
def test_every_deck_renders_at_every_condition():
    sizes = spec.load_sizes(SIZES)
    for condition in spec.load_limits(LIMITS).conditions():
        for job, text in devices.device_jobs(condition, sizes, DECKS):
            section = f".lib cornerMOSlv.lib mos_{condition.process}"
            assert text.count(section) == 1, (condition.name, job)
            assert f".temp {condition.temp:g}\n" in text
            assert not re.search(r"\{(vdd|temp|compare_w|half_w|charge_l|(pull_down|pull_up|access)_[wl])\}", text)


def test_deck_takes_the_sizes():
    text = dict(devices.device_jobs(spec.Corner("ss_hot", "ss", 0.9, 125.0), spec.load_sizes(SIZES), DECKS))
    assert "w=0.4u l=0.13u" in text["stack"] and "w=0.2u l=0.13u" in text["stack"]
    assert "l=0.5u" in text["charge"]
    assert ".param supply = 0.9\n" in text["fo4"]
    leakage = text["leakage"]
    assert "Xpull_down pull_down 0 0 0 sg13_lv_nmos w=0.4u l=0.13u" in leakage
    assert "Xpull_up pull_up sup sup sup sg13_lv_pmos w=0.15u l=0.13u" in leakage
    assert "Xaccess access 0 0 0 sg13_lv_nmos w=0.26u l=0.13u" in leakage


@pytest.mark.parametrize("case, message", [
    ("devices_deck_no_model.sp", "exactly one '.lib cornerMOSlv.lib mos_tt' line, found 0"),
    ("devices_deck_no_temp.sp", "never uses {temp}"),
    ("devices_deck_absent.sp", "does not exist"),
])
def test_deck_refused(case, message):
    with pytest.raises(DeviceTableError, match=re.escape(message)):
        devices.render_deck(CASES / case, TT)


# PARSING
def test_condition_from_good_logs():
    row = devices.condition_figures(TT, spec.load_sizes(SIZES), good_logs())
    assert row["nmos_idsat_ua_per_um"] == 293.196
    assert row["stack_ua"][0] == 11.7704 and row["stack_ua"][-1] == 53.4631
    assert row["stack_factor"] == pytest.approx(19.7902 / 11.7704)
    assert row["stack_ua_at_v"] == [10.579, 19.7904, 27.5416, 33.8228, 42.3926]
    assert row["charge_gm_over_id"][0] == 29.322 and row["charge_ua_per_um_drain_0v35"][-1] == 16.6092
    assert row["fo4_ps"] == pytest.approx((97.3217 + 100.307) / 2)
    assert row["charge_l_um"] == 0.5
    assert row["storage_leak_pull_down_na"] == 0.00746884 and row["storage_leak_gate_na"] == 0.00488359
    assert set(row) == set(devices.CONDITION_KEYS) | set(devices.SCALARS) | set(devices.LISTS)


@pytest.mark.parametrize("case, message", [
    ("devices_stack_missing.out", "0 'stack_half_ua' lines"),
    ("devices_stack_doubled.out", "2 'stack_ua_3' lines"),
    ("devices_stack_garbled.out", "'19.79x'.*not a number"),
    ("devices_stack_empty.out", "stack_half_ua = ''.*not a number"),
    ("devices_stack_nan.out", "stack_ua_5 = nan.*not finite"),
    ("devices_stack_negative.out", "stack_ua_at_v_0 = -10.579.*not positive"),
    ("devices_stack_disagree.out", "19.7902 uA at 0.1 V at its operating point and 21.0 uA"),
    ("devices_stack_edge_outside.out", "19.812 uA"),
])
def test_bad_stack_log_refused(case, message):
    logs = good_logs()
    logs["stack"] = (CASES / case).read_text()
    with pytest.raises(DeviceTableError, match=message) as caught:
        devices.condition_figures(TT, spec.load_sizes(SIZES), logs)
    assert "the stack run of tt" in str(caught.value)


@pytest.mark.parametrize("case, message", [
    ("devices_leakage_missing.out", "printed 0 'storage_leak_gate_na' lines"),
    ("devices_leakage_garbled.out", "storage_leak_access_na = '0.0044085x'.*not a number"),
])
def test_bad_leakage_log_refused(case, message):
    logs = good_logs()
    logs["leakage"] = (CASES / case).read_text()
    with pytest.raises(DeviceTableError, match=message) as caught:
        devices.condition_figures(TT, spec.load_sizes(SIZES), logs)
    assert "the leakage run of tt" in str(caught.value)


def test_stack_agreement_just_inside():
    logs = good_logs()
    logs["stack"] = (CASES / "devices_stack_edge_inside.out").read_text()
    assert devices.condition_figures(TT, spec.load_sizes(SIZES), logs)["stack_ua_at_v"][1] == 19.808


# COMPARATOR MODULE
def stand_in(figures=None, jobs=()):
    class ComparatorError(Exception):
        pass

    def figures_of(condition, sizes, logs, mismatch):
        if figures is None:
            raise ComparatorError("comparator_delay_ps printed twice")
        return figures
    return types.SimpleNamespace(jobs=lambda condition, sizes: list(jobs), figures=figures_of,
                                 ComparatorError=ComparatorError)


def test_comparator_figures_taken():
    module = stand_in({"comparator_delay_ps": 61.0, "detector_latency_ps": 40.0, "nsense_trip_v": 0.45})
    assert devices.comparator_figures(module, TT, None, {}, {}) == {
        "comparator_delay_ps": 61.0, "detector_latency_ps": 40.0, "nsense_trip_v": 0.45}
    assert devices.comparator_figures(None, TT, None, {}, {}) == {}
    assert devices.comparator_jobs(None, TT, None) == []


@pytest.mark.parametrize("figures, message", [
    (None, "comparator figures of tt: comparator_delay_ps printed twice"),
    ({"stack_factor": 2.0}, "'stack_factor', which is not a comparator_"),
    ({"comparator_delay_ps": "slow"}, "not a finite number"),
    ({"comparator_delay_ps": math.nan}, "not a finite number"),
])
def test_comparator_figures_refused(figures, message):
    with pytest.raises(DeviceTableError, match=message):
        devices.comparator_figures(stand_in(figures), TT, None, {}, {})


def test_comparator_job_names_must_differ_from_ours(tmp_path):
    module = stand_in({}, jobs=[("stack", "* a deck\n.end\n")])
    with pytest.raises(DeviceTableError, match="job names repeat at tt: stack"):
        devices.characterize([TT], spec.load_sizes(SIZES), {}, tmp_path, DECKS, module=module)
    assert not any(tmp_path.iterdir())


# LOADING
def test_good_table():
    table = devices.load_table(CASES / "devices_table_good.toml")
    assert table.kit == "ihp-sg13g2" and table.compare_w_um == 0.4
    assert table.mismatch["pmos_abeta_pct_um"] == 0.33
    assert table.characterized["comparator"]["input_w"] == 0.6
    row = table.condition("tt")
    assert row["stack_factor"] == 1.681
    assert row["stack_w_um"] == devices.STACK_W_UM
    assert len(row["charge_ua_per_um"]) == 11


def test_missing_figure_is_a_key_error():
    row = devices.load_table(CASES / "devices_table_good.toml").condition("tt")
    with pytest.raises(KeyError, match="no 'comparator_delay_ps' at tt"):
        row["comparator_delay_ps"]
    with pytest.raises(DeviceTableError):
        row["comparator_delay_ps"]


def test_periphery_figures_load():
    row = devices.load_table(CASES / "devices_table_periphery.toml").condition("tt")
    assert row["comparator_delay_ps"] == 60.0 and row["detector_latency_ps"] == 50.0


def test_missing_condition():
    table = devices.load_table(CASES / "devices_table_good.toml")
    with pytest.raises(DeviceTableError, match="no condition 'ss_hot'"):
        table.condition("ss_hot")
    with pytest.raises(DeviceTableError, match="no condition 'ss_hot'"):
        table.for_conditions(spec.load_limits(LIMITS).conditions())
    with pytest.raises(DeviceTableError, match="tt is tt at 1.08 V and 27.0 C, the specification's is tt at 0.9 V"):
        table.for_conditions([spec.Corner("tt", "tt", 0.9, 27.0)])


@pytest.mark.parametrize("case, message", [
    ("devices_table_absent.toml", "does not exist"),
    ("devices_table_garbled.toml", "not valid TOML"),
    ("devices_table_nokit.toml", "nokit"),
    ("devices_table_missing_key.toml", "condition 'tt' has no 'fo4_ps'"),
    ("devices_table_no_leakage.toml", "condition 'tt' has no 'storage_leak_gate_na'"),
    ("devices_table_text.toml", "nmos_vth_v = '0.4519' is not a number"),
    ("devices_table_bool.toml", "pmos_cgg_ff_per_um = True is not a number"),
    ("devices_table_negative.toml", "nmos_cov_ff_per_um = -0.5971 is not positive"),
    ("devices_table_short_list.toml", "stack_ua has 8 values, expected 9"),
    ("devices_table_long_list.toml", "stack_ua has 10 values, expected 9"),
    ("devices_table_list_text.toml", r"stack_v\[2\] = '0.15' is not a number"),
    ("devices_table_grid.toml", "the generator's grid"),
    ("devices_table_unknown_key.toml", "unknown key 'inverter_ps'"),
    ("devices_table_periphery_text.toml", "comparator_delay_ps = 'fast'"),
    ("devices_table_periphery_no_sizes.toml", r"no \[characterized.comparator\] sizes"),
    ("devices_table_no_mismatch_key.toml", r"\[mismatch\] has no 'pmos_dl_nm'"),
    ("devices_table_unknown_process.toml", "unknown process corner 'xx'"),
    ("devices_table_no_name.toml", "condition 1 has no 'name'"),
    ("devices_table_doubled.toml", "condition names repeat"),
])
def test_bad_table_refused(case, message):
    with pytest.raises(DeviceTableError, match=message):
        devices.load_table(CASES / case)


# COMMITTED TABLE
def committed():
    return devices.load_table(TABLE)


def test_committed_table_covers_every_condition():
    conditions = spec.load_limits(LIMITS).conditions()
    rows = committed().for_conditions(conditions)
    assert [row.name for row in rows] == [condition.name for condition in conditions]
    assert len(rows) == 6
    for row in rows:
        assert row["stack_factor"] > 1, row.name


def test_committed_table_at_the_committed_widths():
    sizes = spec.load_sizes(SIZES)
    table = committed()
    assert table.compare_w_um == sizes.compare.search_w
    assert table.mismatch == devices.read_mismatch()
    # `tcam size` moves the charge device's width after the table is made; its figures are per um
    current = devices.characterized_sizes(sizes)
    for name in ("comparator", "detector"):
        assert table.characterized[name] == current[name]
    assert table.characterized["charge"]["l"] == current["charge"]["l"]
    for row in table.conditions:
        assert row["charge_l_um"] == sizes.part("charge", "l")["l"]


def test_committed_factor_against_the_width_list():
    # The factor is simulated at W and W/2; where both are on the list it must agree with it.
    table = committed()
    widths = list(devices.STACK_W_UM)
    whole, half = table.compare_w_um, table.compare_w_um / 2
    if whole not in widths or half not in widths:
        pytest.skip(f"{whole} um or {half} um is not on the width list")
    for row in table.conditions:
        ratio = row["stack_ua"][widths.index(whole)] / row["stack_ua"][widths.index(half)]
        assert row["stack_factor"] == pytest.approx(ratio, rel=2e-3), row.name


def test_committed_stack_against_the_probe():
    # Architecture, "The array": 11.8 uA at 0.2 um and 15.1 uA at 0.3 um at tt and 0.1 V
    row = committed().condition("tt")
    assert row["stack_ua"][0] == pytest.approx(11.8, rel=0.02)
    assert row["stack_ua"][1] == pytest.approx(15.1, rel=0.02)
    assert row["stack_ua_at_v"][1] == pytest.approx(row["stack_ua"][2], rel=1e-3)


def test_committed_gm_over_id_against_the_current_list():
    # d ln(I) / d vsg by a central difference over the 50 mV grid of the table itself
    for row in committed().conditions:
        current, ratio = row["charge_ua_per_um"], row["charge_gm_over_id"]
        for k in range(1, len(current) - 1):
            estimate = math.log(current[k + 1] / current[k - 1]) / 0.1
            assert ratio[k] == pytest.approx(estimate, rel=0.1), (row.name, k)


def test_committed_table_says_it_is_generated():
    first = TABLE.read_text().splitlines()[0]
    assert first.startswith("# Generated by `tcam devices` (src/tcam/devices.py)") and "Do not edit" in first


# BATCH RUNNER
def test_worker_count_bounds():
    with pytest.raises(DeviceTableError, match="0 workers"):
        simulate.run_batch({}, DeviceTableError, workers=0)
    with pytest.raises(DeviceTableError, match="4 workers"):
        simulate.run_batch({}, DeviceTableError, workers=4)
    assert simulate.run_batch({}, DeviceTableError, workers=3) == {}


@pytest.mark.spice
def test_batch_against_plain_ngspice_and_operating_point(tmp_path):
    sizes = spec.load_sizes(SIZES)
    jobs = dict(devices.device_jobs(TT, sizes, DECKS))
    logs = simulate.run_batch({job: (tmp_path / job, jobs[job]) for job in ("mosfet", "stack")}, DeviceTableError)
    assert (tmp_path / "mosfet" / ".spiceinit").is_file() and (tmp_path / "stack" / "deck.sp").is_file()

    # The same deck through plain ngspice -b
    folder = simulate.kit.prepare_run_folder(tmp_path / "plain")
    (folder / "deck.sp").write_text(jobs["mosfet"])
    plain = simulate.run_ngspice(folder, "deck.sp", "deck.out", DeviceTableError)
    names = devices.TRANSISTOR_FIGURES
    batch_values = devices.printed_values(logs["mosfet"], names, "batch")
    assert devices.printed_values(plain, names, "plain") == batch_values

    # Drain currents from an operating point without a control block: 100 nA x W/L at the
    # thresholds and the saturation currents
    check = devices.render_deck(CASES / "devices_op_check.sp", TT, {
        "nmos_vth": batch_values["nmos_vth_v"], "pmos_vth": batch_values["pmos_vth_v"]})
    folder = simulate.kit.prepare_run_folder(tmp_path / "op")
    (folder / "deck.sp").write_text(check)
    printed = simulate.run_ngspice(folder, "deck.sp", "deck.out", DeviceTableError)
    branch = {name: float(value) for name, value in re.findall(r"^\s*(\w+)#branch\s+(\S+)$", printed, re.M)}
    assert -branch["vthn_d"] == pytest.approx(1e-7 / 0.13, rel=0.002)
    assert -branch["vthp_d"] == pytest.approx(1e-7 / 0.13, rel=0.002)
    assert -1e6 * branch["vsatn_d"] == pytest.approx(batch_values["nmos_idsat_ua_per_um"], rel=1e-4)
    assert 1e6 * branch["vsatp_d"] == pytest.approx(batch_values["pmos_idsat_ua_per_um"], rel=1e-4)

    stack = devices.printed_values(logs["stack"], devices.PRINTED["stack"], "batch")
    assert stack["stack_ua_0"] == pytest.approx(11.8, rel=0.02)
    assert stack["stack_ua_1"] == pytest.approx(15.1, rel=0.02)


@pytest.mark.spice
def test_capacitances_by_charge(tmp_path):
    # Charge of a 20 mV ramp in a transient against the small-signal figures of the table deck
    sizes = spec.load_sizes(SIZES)
    deck = dict(devices.device_jobs(TT, sizes, DECKS))["mosfet"]
    check = devices.render_deck(CASES / "devices_charge_check.sp", TT)
    logs = simulate.run_batch({"ac": (tmp_path / "ac", deck), "charge": (tmp_path / "charge", check)},
                              DeviceTableError)
    names = [name for name in devices.TRANSISTOR_FIGURES if "_c" in name]
    assert len(names) == 9
    small_signal = devices.printed_values(logs["ac"], names, "ac")
    charge = devices.printed_values(logs["charge"], names, "charge")
    for name in names:
        assert charge[name] == pytest.approx(small_signal[name], rel=0.01), name


@pytest.mark.spice
def test_fo4_against_a_lumped_load(tmp_path):
    # Four gates lumped as 4 x (0.3 um nMOS + 0.6 um pMOS) at the mean of their on and off
    # capacitance. The lumped load has no Miller charge of the loads, so it must be faster.
    sizes = spec.load_sizes(SIZES)
    jobs = dict(devices.device_jobs(TT, sizes, DECKS))
    logs = simulate.run_batch({job: (tmp_path / job, jobs[job]) for job in ("mosfet", "fo4")}, DeviceTableError)
    gate = devices.printed_values(logs["mosfet"], devices.TRANSISTOR_FIGURES, "mosfet")
    input_ff = (0.3 * (gate["nmos_cgg_ff_per_um"] + gate["nmos_cgg_off_ff_per_um"]) / 2
                + 0.6 * (gate["pmos_cgg_ff_per_um"] + gate["pmos_cgg_off_ff_per_um"]) / 2)
    lumped = devices.render_deck(CASES / "devices_fo4_lumped.sp", TT, {"load_ff": 4 * input_ff})
    logs.update(simulate.run_batch({"lumped": (tmp_path / "lumped", lumped)}, DeviceTableError))

    names = devices.PRINTED["fo4"]
    fanned = devices.printed_values(logs["fo4"], names, "fo4")
    estimate = devices.printed_values(logs["lumped"], names, "lumped")
    for name in names:
        assert 0.7 < estimate[name] / fanned[name] < 1.0, (name, estimate[name], fanned[name])


@pytest.mark.spice
def test_time_out_fails_the_batch(tmp_path):
    slow = (CASES / "devices_slow.sp").read_text()
    with pytest.raises(DeviceTableError, match="ran past 1 s"):
        simulate.run_batch({"slow": (tmp_path / "slow", slow)}, DeviceTableError, timeout=1)


@pytest.mark.spice
def test_failed_run_leaves_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "comparator_module", lambda: None)
    decks = tmp_path / "decks"
    decks.mkdir()
    for job in devices.PRINTED:
        shutil.copy(DECKS / f"{job}.sp", decks / f"{job}.sp")
    shutil.copy(CASES / "devices_stack_broken.sp", decks / "stack.sp")
    out = tmp_path / "table.toml"
    with pytest.raises(DeviceTableError, match=r"tt/stack/deck.sp: Error: unknown subckt.*sg13_lv_nmos_absent"):
        devices.generate(CASES / "devices_limits_tt.toml", SIZES, out, tmp_path / "runs", decks)
    assert not out.exists() and not list(tmp_path.glob("table.toml*"))


# STORAGE LEAKAGE CHECK
def good_leakage():
    return devices.printed_values((CASES / "devices_leakage_good.out").read_text(), devices.STORAGE_FIGURES, "case")


def storage_cell(case):
    return devices.storage_cell_figures(TT, good_leakage(), (CASES / case).read_text(), "the case")


def test_storage_cell_good():
    figures = storage_cell("devices_storage_cell_good.out")
    assert figures["storage_table_na"] == pytest.approx(0.01878569)
    assert figures["storage_cell_na"] == pytest.approx(0.0145739 + 0.00440853 + 0.000196773)
    assert figures["storage_cell_over_table"] == pytest.approx(1.0209, abs=1e-4)
    assert figures["storage_cell_over_off"] == pytest.approx(1.3796, abs=1e-4)


@pytest.mark.parametrize("case", ["devices_storage_cell_over_inside.out", "devices_storage_cell_under_inside.out"])
def test_storage_cell_just_inside(case):
    assert abs(storage_cell(case)["storage_cell_over_table"] - 1) < devices.STORAGE_CELL_AGREEMENT


@pytest.mark.parametrize("case, message", [
    ("devices_storage_cell_over_outside.out", "draws 0.02068 nA from its supply and bitlines, .* give 0.01879 nA"),
    ("devices_storage_cell_under_outside.out", "draws 0.01689 nA from its supply and bitlines, .* give 0.01879 nA"),
    ("devices_storage_cell_bitline_over.out", "draws 0.004854 nA from its bitline, .* give 0.004409 nA"),
    ("devices_storage_cell_bitline_under.out", "draws 0.003963 nA from its bitline, .* give 0.004409 nA"),
    ("devices_storage_cell_low_node.out", "did not hold its zero, its nodes sit at 0.1081 V and 1.08 V"),
    ("devices_storage_cell_high_node.out", "did not hold its zero, its nodes sit at 2.073e-08 V and 0.9719 V"),
    ("devices_storage_cell_missing.out", "printed 0 'storage_cell_high_v' lines"),
    ("devices_storage_cell_garbled.out", "storage_cell_supply_na = '0.0145739x'.*not a number"),
])
def test_storage_cell_refused(case, message):
    with pytest.raises(DeviceTableError, match=message) as caught:
        storage_cell(case)
    assert "the case" in str(caught.value)


@pytest.mark.spice
def test_storage_cell_check_at_tt(tmp_path):
    # The 10 % agreement refuses a table sum off by a factor of 2 and passes the cell's own
    # high-side access leakage, 2.1 % of the sum at tt.
    figures = devices.check_storage_leakage(TT, spec.load_sizes(SIZES), tmp_path)
    assert abs(figures["storage_cell_over_table"] - 1) < devices.STORAGE_CELL_AGREEMENT
    assert figures["storage_cell_bitline_na"] == pytest.approx(figures["storage_leak_access_na"], rel=1e-3)
    row = committed().condition("tt")
    for name in devices.STORAGE_FIGURES:
        assert row[name] == devices.rounded(figures[name]), name


# COMMAND LINE
def test_devices_command_other_kit(tmp_path, capsys):
    out = tmp_path / "table.toml"
    assert main(["devices", "--limits", str(CASES / "devices_limits_nokit.toml"), "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("tcam: error: ") and "nokit" in captured.err
    assert not out.exists()


def test_devices_command_worker_bounds(tmp_path, capsys):
    out = tmp_path / "table.toml"
    assert main(["devices", "--limits", str(CASES / "devices_limits_tt.toml"), "--sizes", str(SIZES),
                 "--out", str(out), "--workers", "4"]) == 2
    assert "4 workers asked for" in capsys.readouterr().err
    assert not out.exists()
