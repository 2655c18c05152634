"""Clock bench: the CLK pin buffer, the release, the charge-off and the clock block's energy."""

from tcam import devices, equations, kit
from tcam.benches.bench import Bench, BenchError
from tcam.periphery import driver

PRINTS = ("clock_pin_buffer_ps", "clock_release_ps", "clock_pre_ps", "clock_chgb_ps", "clock_clk_ps",
          "clock_charge_off_ps", "clock_pre_rise_ps", "clock_clk_fall_ps", "clock_energy_fj", "clock_pre_load_ff",
          "clock_chgb_load_ff", "clock_clk_load_ff", "clock_strobe_input_ff", "clock_input_ff")
LOADS = ("clock_pre_load_ff", "clock_chgb_load_ff", "clock_clk_load_ff")
CONDITIONS = ("tt", "ss_hot", "ff_cold", "ff_hot")


def gate_load_ff(subckt_text, net, device):
    """Gate capacitance that a subcircuit's devices put on one of its nets, from the device table."""
    kinds = {kit.NMOS: "nmos", kit.PMOS: "pmos"}
    total = 0.0
    for line in subckt_text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("X") or words[5] not in kinds or words[2] != net:
            continue
        size = dict(word.split("=") for word in words[6:] if "=" in word)
        try:
            width, length = (float(size[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise BenchError(f"device line '{line}' has no readable w and l") from None
        total += equations.gate_ff(device, kinds[words[5]], width, length)
    return total


def driver_text(sizes):
    found = [item for item in driver.subckts(sizes) if item.startswith(".subckt tcam_sl_driver ")]
    if len(found) != 1:
        raise BenchError(f"the driver writer gives {len(found)} tcam_sl_driver subcircuits, expected one")
    return found[0]


def fields(condition, sizes, lines, table_path="design/device_table.toml"):
    """The control wires, and the sixteen drivers' gates on clk for benches that load clk with a capacitor.

    The clock bench itself simulates every driver."""
    device = devices.load_table(table_path).condition(condition.name)
    return {"wire_ff": equations.CONTROL_WIRE_FF, "clk_wire_ff": equations.CLK_WIRE_FF,
            "driver_clk_ff": equations.BITS * gate_load_ff(driver_text(sizes), "clk", device)}


def figures(condition, runs, sizes):
    """The printed values, the block's own switched capacitance beyond its three loads, and the release
    from the pin buffer's output."""
    if len(runs) != 1:
        raise BenchError(f"the clock bench has {len(runs)} runs at {condition.name}, expected one")
    values = dict(runs[0])
    missing = [name for name in PRINTS if name not in values]
    if missing:
        raise BenchError(f"the clock bench at {condition.name} gives no {', '.join(missing)}")
    for name in PRINTS:
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} at {condition.name} is not positive")
    if abs(values["clock_release_ps"] - max(values["clock_pre_ps"], values["clock_chgb_ps"])) > 0.5:
        raise BenchError(f"the release at {condition.name} is not the later of pre falling and chgb falling")
    if values["clock_pin_buffer_ps"] >= min(values["clock_pre_ps"], values["clock_chgb_ps"]):
        raise BenchError(f"the pin buffer at {condition.name} switches after the release it drives")
    internal = values["clock_energy_fj"] / condition.vdd ** 2 - sum(values[name] for name in LOADS)
    if internal <= 0:
        raise BenchError(f"the clock block's own capacitance at {condition.name} comes out at {internal:.3g} fF, "
                         f"below its loads")
    values["clock_internal_ff"] = internal
    values["clock_release_stage_ps"] = values["clock_release_ps"] - values["clock_pin_buffer_ps"]
    return values


def loads_ff(device, sizes):
    """The equations' loads on pre, chgb and clk."""
    pre, chgb = equations.release_loads_ff(device, equations.parts_from_sizes(sizes))
    return {"clock_pre_load_ff": pre, "clock_chgb_load_ff": chgb,
            "clock_clk_load_ff": equations.CLK_WIRE_FF + equations.BITS * equations.DRIVER_CLK_FF}


def expected(device, sizes, vdd, pin_buffer_ps, release_ps):
    """The equations' pin buffer, release from the pin, charge-off and the energy from the block's own supply."""
    loads = loads_ff(device, sizes)
    return {"clock_pin_buffer_ps": pin_buffer_ps,
            "clock_release_ps": pin_buffer_ps + release_ps,
            "clock_release_stage_ps": release_ps,
            "clock_charge_off_ps": equations.CHARGE_OFF_STAGES * device["fo4_ps"],
            "clock_energy_fj": (sum(loads.values()) + equations.CLOCK_INTERNAL_FF) * vdd * vdd,
            **loads,
            "clock_internal_ff": equations.CLOCK_INTERNAL_FF,
            "clock_input_ff": equations.CLK_PIN_FF}


def predicted(name, prediction, sizes, table_path="design/device_table.toml"):
    missing = [key for key in ("vdd", "pin_buffer_ps", "release_ps") if key not in prediction]
    if missing:
        raise BenchError(f"the prediction at {name} has no {', '.join(missing)}; run `make size`")
    device = devices.load_table(table_path).condition(name)
    return expected(device, sizes, prediction["vdd"], prediction["pin_buffer_ps"], prediction["release_ps"])


BENCHES = (Bench("clock", "clock.sp", PRINTS, CONDITIONS, fields=fields, figures=figures, predicted=predicted,
                 units={"clock_energy_fj": "fJ", "clock_release_stage_ps": "ps",
                        **{name: "ps" for name in PRINTS if name.endswith("_ps")},
                        **{name: "fF" for name in (*PRINTS, "clock_internal_ff") if name.endswith("_ff")}}),)
