"""Charge device bench: I_ML, precharge and the kick on vbias with 2 and 17 switches closing."""

from pathlib import Path

from tcam import devices
from tcam.benches.bench import Bench, BenchError

DEVICE_TABLE = Path(__file__).resolve().parents[3] / "design" / "device_table.toml"


def comparator_input_ff(condition, table=DEVICE_TABLE):
    try:
        return devices.load_table(table).condition(condition.name)["comparator_input_cap_ff"]
    except devices.DeviceTableError as error:
        raise BenchError(f"{table} gives no comparator_input_cap_ff at {condition.name}: {error}") from None


def line_fields(condition, sizes, lines):
    # the vbias diode is mirror_units devices of the charge source's size in series
    return {"line_load_ff": lines["ml_match_ff"] + comparator_input_ff(condition),
            "mirror_ratio": sizes.part("bias", "mirror_units")["mirror_units"],
            "precharge_start": 2 * sizes.part("sense", "vref")["vref"],
            "lines": sizes.array.words + 1}


RACE_CURRENT_RATIO = (0.95, 1.05)   # race current over its DC value at the same level
RACES = (2, 17)                     # switches that close together


def line_figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the charge bench expects one run at {condition.name}, got {len(runs)}")
    values = dict(runs[0])
    ratios = [f"race_current_ratio_{count}" for count in RACES]
    for name in ("i_ml_ua", "i_level_ua", "replica_ua", "precharge_ps", *ratios):
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]:.4g} at {condition.name} must be positive")
    kicks = [f"kick_mv_{count}" for count in RACES]
    for name in (*kicks, "kick_recovery_ns", "hold_recovery_ns", "chgb_energy_fj"):
        if values[name] < 0:
            raise BenchError(f"{name} = {values[name]:.4g} at {condition.name} cannot be negative")

    least, most = RACE_CURRENT_RATIO
    outside = [f"{name} = {values[name]:.5g}" for name in ratios if not least <= values[name] <= most]
    if outside:
        verb = "is" if len(outside) == 1 else "are"
        raise BenchError(f"{' and '.join(outside)} at {condition.name} {verb} outside {least} to {most}: "
                         f"the kick on vbias moves the race current")
    return values


def line_predicted(name, prediction, sizes):
    return {"i_ml_ua": prediction["i_ml_ua"]}


PRINTS = ("i_ml_ua", "i_level_ua", "replica_ua", "level_ratio", "precharge_ps", "kick_mv_2", "kick_mv_17",
          "race_current_ratio_2", "race_current_ratio_17", "kick_recovery_ns", "hold_recovery_ns", "chgb_energy_fj")
UNITS = {"i_ml_ua": "uA", "i_level_ua": "uA", "replica_ua": "uA", "level_ratio": "", "precharge_ps": "ps",
         "kick_mv_2": "mV", "kick_mv_17": "mV", "race_current_ratio_2": "", "race_current_ratio_17": "",
         "kick_recovery_ns": "ns", "hold_recovery_ns": "ns", "chgb_energy_fj": "fJ"}

BENCHES = (
    Bench("charge", "charge.sp", PRINTS, ("tt", "ss_hot", "ff_cold", "ff_hot", "tt_0v9", "ss_hot_0v9"),
          fields=line_fields, figures=line_figures, predicted=line_predicted, units=UNITS),
)
