"""Match-line charge device: hold-down nMOS, pMOS current source and its switch."""

from pathlib import Path

from tcam import devices, kit, netlist
from tcam.periphery.bench import Bench, BenchError

PORTS = ("ml", "pre", "chgb", "vbias", "vdd", "vss")


def charge_devices(sizes):
    charge = sizes.part("charge", "w", "l", "switch_w", "switch_l", "cancel_w", "cancel_l", "inverter_n_w",
                        "inverter_p_w", "inverter_l")
    hold = sizes.part("precharge", "w", "l")
    # The source sits on VDD and the switch on the match line, so the switch's edges
    # move the source's drain and not its source.
    devices = [
        netlist.Device("hold", kit.NMOS, "ml", "pre", "vss", "vss", hold["w"], hold["l"]),
        netlist.Device("source", kit.PMOS, "drive", "vbias", "vdd", "vdd", charge["w"], charge["l"]),
        netlist.Device("switch", kit.PMOS, "ml", "chgb", "drive", "vdd", charge["switch_w"], charge["switch_l"]),
    ]

    # KICK CANCEL
    # When the switch closes, the drive node falls and the source leaves triode, which
    # pulls charge out of vbias and leaves every line racing on about 1.3 times its
    # current. A pMOS capacitor on vbias whose channel rises with the inverted chgb
    # returns that charge on the same edge. It is long so that its overlap share stays
    # small and its charge follows the source's overdrive over the corners.
    devices += [
        netlist.Device("inverter_n", kit.NMOS, "cancel", "chgb", "vss", "vss", charge["inverter_n_w"], charge["inverter_l"]),
        netlist.Device("inverter_p", kit.PMOS, "cancel", "chgb", "vdd", "vdd", charge["inverter_p_w"], charge["inverter_l"]),
        netlist.Device("cancel", kit.PMOS, "cancel", "vbias", "cancel", "vdd", charge["cancel_w"], charge["cancel_l"]),
    ]
    return devices


def subckts(sizes):
    return [netlist.subckt("tcam_ml_charge", PORTS, charge_devices(sizes))]


# BENCH
DEVICE_TABLE = Path(__file__).resolve().parents[3] / "design" / "device_table.toml"


def comparator_input_ff(condition, table=DEVICE_TABLE):
    try:
        return devices.load_table(table).condition(condition.name)["comparator_input_cap_ff"]
    except devices.DeviceTableError as error:
        raise BenchError(f"{table} gives no comparator_input_cap_ff at {condition.name}: {error}") from None


def line_fields(condition, sizes, lines):
    charge = sizes.part("charge", "w", "l")
    bias = sizes.part("bias", "mirror_w", "mirror_l")
    # the bias cell's mirror is two devices in series at the charge device's length
    return {"line_load_ff": lines["ml_match_ff"] + comparator_input_ff(condition),
            "mirror_ratio": (charge["w"] / charge["l"]) / (bias["mirror_w"] / (2 * bias["mirror_l"])),
            "precharge_start": 2 * sizes.part("sense", "vref")["vref"],
            "lines": sizes.array.words + 1}


RACE_CURRENT_RATIO = (0.95, 1.05)   # race current over its DC value at the same level


def line_figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the charge bench expects one run at {condition.name}, got {len(runs)}")
    values = dict(runs[0])
    for name in ("i_ml_ua", "i_level_ua", "replica_ua", "precharge_ps", "race_current_ratio"):
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]:.4g} at {condition.name} must be positive")
    for name in ("kick_mv", "kick_recovery_ns", "hold_recovery_ns", "cancel_energy_fj", "chgb_energy_fj"):
        if values[name] < 0:
            raise BenchError(f"{name} = {values[name]:.4g} at {condition.name} cannot be negative")
    least, most = RACE_CURRENT_RATIO
    if not least <= values["race_current_ratio"] <= most:
        raise BenchError(f"race_current_ratio = {values['race_current_ratio']:.4g} at {condition.name} is outside "
                         f"{least} to {most}: the kick on vbias moves the race current")
    return values


def line_predicted(name, prediction, sizes):
    return {"i_ml_ua": prediction["i_ml_ua"]}


BENCHES = (
    Bench("charge", "charge.sp", ("i_ml_ua", "i_level_ua", "replica_ua", "level_ratio", "precharge_ps", "kick_mv",
                                  "race_current_ratio", "kick_recovery_ns", "hold_recovery_ns", "cancel_energy_fj",
                                  "chgb_energy_fj"),
          ("tt", "ss_hot", "ff_cold", "ff_hot", "tt_0v9", "ss_hot_0v9"), fields=line_fields, figures=line_figures,
          predicted=line_predicted,
          units={"i_ml_ua": "uA", "i_level_ua": "uA", "replica_ua": "uA", "level_ratio": "", "precharge_ps": "ps",
                 "kick_mv": "mV", "race_current_ratio": "", "kick_recovery_ns": "ns", "hold_recovery_ns": "ns",
                 "cancel_energy_fj": "fJ", "chgb_energy_fj": "fJ"}),
)
