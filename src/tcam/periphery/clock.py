"""Release and clock buffers: CLK to the drivers, the precharge devices and the charge switches."""

from tcam import devices, equations, kit
from tcam.netlist import Device, subckt
from tcam.periphery.bench import Bench, BenchError

PORTS = ("clk_in", "strobeb", "clk", "pre", "chgb", "vdd", "vss")


def _inverter(name, output, gate, n_w, p_w, length):
    return [Device(f"{name}_n", kit.NMOS, output, gate, "vss", "vss", n_w, length),
            Device(f"{name}_p", kit.PMOS, output, gate, "vdd", "vdd", p_w, length)]


def subckts(sizes):
    s = sizes.part("clock", "clk_1_n_w", "clk_1_p_w", "clk_2_n_w", "clk_2_p_w", "pre_n_w", "pre_p_w",
                   "nand_n_w", "nand_p_w", "l")
    length = s["l"]
    found = []

    # clk to the search-line drivers and the share pulse
    found += _inverter("clk_1", "clk_b", "clk_in", s["clk_1_n_w"], s["clk_1_p_w"], length)
    found += _inverter("clk_2", "clk", "clk_b", s["clk_2_n_w"], s["clk_2_p_w"], length)

    # The release and the charge-off are one stage each: pre is CLK inverted, and
    # chgb = NAND(CLK, strobeb) drives the charge switches itself.
    found += _inverter("pre", "pre", "clk_in", s["pre_n_w"], s["pre_p_w"], length)
    found += [Device("nand_na", kit.NMOS, "chgb", "clk_in", "nand_x", "vss", s["nand_n_w"], length),
              Device("nand_nb", kit.NMOS, "nand_x", "strobeb", "vss", "vss", s["nand_n_w"], length),
              Device("nand_pa", kit.PMOS, "chgb", "clk_in", "vdd", "vdd", s["nand_p_w"], length),
              Device("nand_pb", kit.PMOS, "chgb", "strobeb", "vdd", "vdd", s["nand_p_w"], length)]
    return [subckt("tcam_clock", PORTS, found)]


# BENCH
PRINTS = ("clock_release_ps", "clock_pre_ps", "clock_chgb_ps", "clock_charge_off_ps", "clock_clk_ps",
          "clock_pre_rise_ps", "clock_energy_fj", "clock_input_ff")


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


def fields(condition, sizes, lines, table_path="design/device_table.toml"):
    # One driver is simulated; the other fifteen load clk by their gates only.
    from tcam.periphery import driver

    device = devices.load_table(table_path).condition(condition.name)
    text = next(item for item in driver.subckts(sizes) if item.startswith(".subckt tcam_sl_driver "))
    return {"wire_ff": equations.CONTROL_WIRE_FF, "clk_wire_ff": equations.CLK_WIRE_FF,
            "driver_clk_ff": (equations.BITS - 1) * gate_load_ff(text, "clk", device)}


def figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the clock bench has {len(runs)} runs at {condition.name}, expected one")
    values = dict(runs[0])
    for name in PRINTS:
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} at {condition.name} is not positive")
    if abs(values["clock_release_ps"] - max(values["clock_pre_ps"], values["clock_chgb_ps"])) > 0.5:
        raise BenchError(f"the release at {condition.name} is not the later of pre falling and chgb falling")
    return values


def release_load_ff(device, sizes):
    parts = equations.parts_from_sizes(sizes)
    return equations.LINES * (equations.gate_ff(device, "nmos", parts.precharge_w)
                              + equations.gate_ff(device, "pmos", parts.switch_w)) + 2 * equations.CONTROL_WIRE_FF


def expected(device, sizes, vdd, release_ps):
    """The equations' release, charge-off and clock energy from the block's own supply.

    The energy is their control term less the detector and the CLK pin, which the pin's
    driver supplies."""
    load = release_load_ff(device, sizes) + equations.CLK_WIRE_FF + equations.BITS * equations.CLK_PIN_FF
    return {"clock_release_ps": release_ps,
            "clock_charge_off_ps": equations.CHARGE_OFF_STAGES * device["fo4_ps"],
            "clock_energy_fj": ((1 + equations.SELF_LOAD) * load + equations.LINES * equations.CANCEL_CHGB_FF)
                               * vdd * vdd,
            "clock_input_ff": equations.CLOCK_INPUT_FF}


def predicted(name, prediction, sizes, table_path="design/device_table.toml"):
    device = devices.load_table(table_path).condition(name)
    return expected(device, sizes, prediction["vdd"], prediction["release_ps"])


BENCHES = (Bench("clock", "clock.sp", PRINTS, ("tt", "ss_hot"), fields=fields, figures=figures, predicted=predicted,
                 units={"clock_energy_fj": "fJ", "clock_input_ff": "fF",
                        **{name: "ps" for name in PRINTS if name.endswith("_ps")}}),)
