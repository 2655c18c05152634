"""Search-line driver with conditional charge sharing, and the share pulse of the block."""

from tcam import devices, equations, kit
from tcam.layout import cell, rules
from tcam.netlist import Device, subckt
from tcam.periphery import clock
from tcam.periphery.bench import Bench, BenchError
from tcam.spec import SizesError

DRIVER_PORTS = ("search", "mask", "clk", "share", "sl", "slb", "vdd", "vss")
PULSE_PORTS = ("clk", "share", "vdd", "vss")


# GATES
# In the two-input gates input a sits next to the output and b next to the rail,
# so that b can toggle under a held a without charging the inner node.
def _inverter(name, output, gate, n_w, p_w, length):
    return [Device(f"{name}_n", kit.NMOS, output, gate, "vss", "vss", n_w, length),
            Device(f"{name}_p", kit.PMOS, output, gate, "vdd", "vdd", p_w, length)]


def _nand(name, output, a, b, n_w, p_w, length):
    return [Device(f"{name}_na", kit.NMOS, output, a, f"{name}_x", "vss", n_w, length),
            Device(f"{name}_nb", kit.NMOS, f"{name}_x", b, "vss", "vss", n_w, length),
            Device(f"{name}_pa", kit.PMOS, output, a, "vdd", "vdd", p_w, length),
            Device(f"{name}_pb", kit.PMOS, output, b, "vdd", "vdd", p_w, length)]


def _nor(name, output, a, b, n_w, p_w, length):
    return [Device(f"{name}_na", kit.NMOS, output, a, "vss", "vss", n_w, length),
            Device(f"{name}_nb", kit.NMOS, output, b, "vss", "vss", n_w, length),
            Device(f"{name}_pa", kit.PMOS, output, a, f"{name}_x", "vdd", p_w, length),
            Device(f"{name}_pb", kit.PMOS, f"{name}_x", b, "vdd", "vdd", p_w, length)]


def _aoi22(name, output, a, b, c, d, n_w, p_w, length):
    """NOT((a AND b) OR (c AND d))."""
    return [Device(f"{name}_na", kit.NMOS, output, a, f"{name}_xa", "vss", n_w, length),
            Device(f"{name}_nb", kit.NMOS, f"{name}_xa", b, "vss", "vss", n_w, length),
            Device(f"{name}_nc", kit.NMOS, output, c, f"{name}_xc", "vss", n_w, length),
            Device(f"{name}_nd", kit.NMOS, f"{name}_xc", d, "vss", "vss", n_w, length),
            Device(f"{name}_pa", kit.PMOS, f"{name}_y", a, "vdd", "vdd", p_w, length),
            Device(f"{name}_pb", kit.PMOS, f"{name}_y", b, "vdd", "vdd", p_w, length),
            Device(f"{name}_pc", kit.PMOS, output, c, f"{name}_y", "vdd", p_w, length),
            Device(f"{name}_pd", kit.PMOS, output, d, f"{name}_y", "vdd", p_w, length)]


def _latch(name, node, output, data, enable, enable_b, s):
    """Static latch, transparent while enable is high; node holds the data and output its complement."""
    clock_n, clock_p, length = s["clock_n_w"], s["clock_p_w"], s["l"]
    return [Device(f"{name}_pass_n", kit.NMOS, data, enable, node, "vss", clock_n, length),
            Device(f"{name}_pass_p", kit.PMOS, data, enable_b, node, "vdd", clock_p, length),
            *_inverter(f"{name}_out", output, node, s["logic_n_w"], s["logic_p_w"], length),
            Device(f"{name}_hold_p", kit.PMOS, node, enable, f"{name}_hp", "vdd", clock_p, length),
            Device(f"{name}_hold_pq", kit.PMOS, f"{name}_hp", output, "vdd", "vdd", clock_p, length),
            Device(f"{name}_hold_n", kit.NMOS, node, enable_b, f"{name}_hn", "vss", clock_n, length),
            Device(f"{name}_hold_nq", kit.NMOS, f"{name}_hn", output, "vss", "vss", clock_n, length)]


def _line_code(s):
    """sl_code = search and not mask, slb_code = not search and not mask."""
    n, p, length = s["logic_n_w"], s["logic_p_w"], s["l"]
    return (_inverter("search", "search_b", "search", n, p, length)
            + _nor("sl_code", "sl_code", "search_b", "mask", n, p, length)
            + _nor("slb_code", "slb_code", "search", "mask", n, p, length))


DRIVER_KEYS = ("n_w", "p_w", "share_w", "share_p_w", "l", "logic_n_w", "logic_p_w", "clock_n_w", "clock_p_w")


# SEARCH-LINE DRIVER
# The driven word is taken while share is high, and the change flag is held from
# share rising, so that the flag and the equalizer see the old word beside the new.
# The flag closes on share itself, while a new driven word reaches it only through
# its latch and the flag gate; those two stages are the margin of that race.
def driver_devices(sizes):
    s = sizes.part("driver", *DRIVER_KEYS)
    n, p, length = s["logic_n_w"], s["logic_p_w"], s["l"]
    found = _line_code(s)
    found += _inverter("clk", "clk_b", "clk", n, p, length)
    found += _inverter("share", "share_b", "share", n, p, length)

    # new word, held from CLK falling
    found += _latch("new_sl", "new_sl", "new_sl_b", "sl_code", "clk", "clk_b", s)
    found += _latch("new_slb", "new_slb", "new_slb_b", "slb_code", "clk", "clk_b", s)

    # driven word
    found += _latch("word_sl", "word_sl_b", "word_sl", "new_sl_b", "share", "share_b", s)
    found += _latch("word_slb", "word_slb_b", "word_slb", "new_slb_b", "share", "share_b", s)

    # change flag: both words unmasked and of opposite search bits
    found += _aoi22("change", "change_b", "word_sl", "new_slb", "word_slb", "new_sl", n, p, length)
    found += _latch("changed", "changed_b", "changed", "change_b", "share_b", "share", s)

    # A changing column floats both lines from CLK falling and shorts them while share is high.
    found += _nand("enable", "enable", "changed", "clk_b", n, p, length)
    found += _inverter("enable", "enable_b", "enable", n, p, length)
    found += _nand("equalize", "equalize_b", "changed", "share", n, p, length)
    found += _inverter("equalize", "equalize", "equalize_b", n, p, length)

    # output stages
    for line in ("sl", "slb"):
        found += _nand(f"{line}_up", f"{line}_up", f"word_{line}", "enable", n, p, length)
        found += _nor(f"{line}_down", f"{line}_down", f"word_{line}", "enable_b", n, p, length)
        found += [Device(f"{line}_pull_up", kit.PMOS, line, f"{line}_up", "vdd", "vdd", s["p_w"], length),
                  Device(f"{line}_pull_down", kit.NMOS, line, f"{line}_down", "vss", "vss", s["n_w"], length)]

    # equalizer, a transmission gate, since an nMOS alone turns nearly off as both lines near half supply
    found += [Device("equalizer_n", kit.NMOS, "sl", "equalize", "slb", "vss", s["share_w"], length),
              Device("equalizer_p", kit.PMOS, "sl", "equalize_b", "slb", "vdd", s["share_p_w"], length)]
    return found


# The driver as it would be built without sharing, for the comparison: a flop on CLK
# falling and an inverter on each line. It leaves its share port open.
def unshared_devices(sizes):
    s = sizes.part("driver", *DRIVER_KEYS)
    n, p, length = s["logic_n_w"], s["logic_p_w"], s["l"]
    found = _line_code(s)
    found += _inverter("clk", "clk_b", "clk", n, p, length)
    for line in ("sl", "slb"):
        found += _latch(f"new_{line}", f"new_{line}", f"new_{line}_b", f"{line}_code", "clk", "clk_b", s)
        found += _latch(f"word_{line}", f"word_{line}_b", f"word_{line}", f"new_{line}_b", "clk_b", "clk", s)
        found += [Device(f"{line}_pull_up", kit.PMOS, line, f"word_{line}_b", "vdd", "vdd", s["p_w"], length),
                  Device(f"{line}_pull_down", kit.NMOS, line, f"word_{line}_b", "vss", "vss", s["n_w"], length)]
    return found


# SHARE PULSE
def pulse_devices(sizes):
    s = sizes.part("driver", "l", "delay_stages", "delay_n_w", "delay_p_w", "delay_l", "pulse_clk_n_w",
                   "pulse_clk_p_w", "gate_n_w", "gate_p_w", "buffer_n_w", "buffer_p_w")
    stages = int(s["delay_stages"])
    if stages != s["delay_stages"] or stages < 2 or stages % 2:
        raise SizesError(f"[driver] delay_stages = {s['delay_stages']} must be an even whole number")
    length = s["l"]
    found = []

    # delay chain, its last stage sized as the clk inverter so that both edges of the pulse are sharp
    node = "clk"
    for stage in range(1, stages):
        found += _inverter(f"delay_{stage}", f"delay_{stage}", node, s["delay_n_w"], s["delay_p_w"], s["delay_l"])
        node = f"delay_{stage}"
    found += _inverter(f"delay_{stages}", "clk_late", node, s["pulse_clk_n_w"], s["pulse_clk_p_w"], length)

    # share = clk low and the late clk still high, buffered onto the 16 drivers
    found += _inverter("clk", "clk_b", "clk", s["pulse_clk_n_w"], s["pulse_clk_p_w"], length)
    found += _nand("pulse", "share_b", "clk_b", "clk_late", s["gate_n_w"], s["gate_p_w"], length)
    found += _inverter("buffer", "share", "share_b", s["buffer_n_w"], s["buffer_p_w"], length)
    return found


def subckts(sizes):
    return [subckt("tcam_sl_driver", DRIVER_PORTS, driver_devices(sizes)),
            subckt("tcam_sl_driver_unshared", DRIVER_PORTS, unshared_devices(sizes)),
            subckt("tcam_share_pulse", PULSE_PORTS, pulse_devices(sizes))]


# BENCH
# Metal2 sheet resistance, typical corner of the kit's Magic extraction rules (88 milliohm per square)
METAL2_OHM_PER_SQUARE = 0.088
WIRE_FF_PER_UM = 0.2       # the share line, as the equations' control-line estimate
FIRST_FALL_NS = 1.0
SHARED_AFTER_PS = 120.0    # after the pulse: the equalizer is off and the output devices not yet on
OTHER_COLUMNS = equations.BITS - 1
BAND = 0.1                 # settled within this share of the supply of its rail
WORDS = ((0, 1), (0, 0), (1, 0), (1, 0), (0, 0), (0, 1))   # (search, mask) of the sequence
SETTLING = {"rise_unmask": 2, "rise_up": 3, "fall_up": 3, "rise_down": 5, "fall_down": 5, "fall_mask": 6}
WINDOWS = {"unmask": 2, "change_up": 3, "keep": 4, "change_down": 5, "mask": 6}
SUPPLIES = ("drive", "plain", "pulse")
LINES = ("sl", "slb", "plain_sl", "plain_slb")
CHANGING = equations.TOGGLE_SHARE * equations.BITS

PRINTS = (tuple(f"driver_{name}_ps" for name in (*SETTLING, "share_width"))
          + ("driver_shared_v", "driver_share_peak_v", "driver_keep_min_v", "driver_unmask_max_v")
          + tuple(f"driver_{line}_{word}_v" for word in range(1, 7) for line in LINES)
          + ("driver_clock_drive_fj", "driver_clock_plain_fj")
          + tuple(f"driver_energy_{supply}_{window}_fj" for window in range(2, 7) for supply in SUPPLIES))


def word_pitch_um(sizes):
    return 2 * cell.plan_cell(sizes).half


def share_input_ff(device, sizes):
    text = subckt("tcam_sl_driver", DRIVER_PORTS, driver_devices(sizes))
    return clock.gate_load_ff(text, "share", device)


def fields(condition, sizes, lines, table_path="design/device_table.toml"):
    device = devices.load_table(table_path).condition(condition.name)
    period = sizes.part("sense", "cycle_ns")["cycle_ns"]
    found = {"period_ns": period, "first_ns": FIRST_FALL_NS,
             "word_ff": lines["sl_rise_ff"] / equations.WORDS,
             "word_ohm": METAL2_OHM_PER_SQUARE * word_pitch_um(sizes) / rules.mx_width,
             "share_load_ff": WIRE_FF_PER_UM * equations.BITS * cell.plan_cell(sizes).width
             + OTHER_COLUMNS * share_input_ff(device, sizes),
             "shared_after_ps": SHARED_AFTER_PS}
    for word in range(1, 8):
        found[f"fall_{word}"] = FIRST_FALL_NS + (word - 1) * period
        found[f"watch_{word}"] = found[f"fall_{word}"] - period / 4
    found["clock_from"] = found["fall_4"] + period / 4
    found["clock_to"] = found["watch_5"] - 0.1
    found["stop_ns"] = found["watch_7"] + 0.05
    return found


def _check_levels(values, vdd, where):
    for word, (search, mask) in enumerate(WORDS, start=1):
        expected = {"sl": search and not mask, "slb": not search and not mask}
        for line in LINES:
            level = values[f"driver_{line}_{word}_v"]
            high = expected[line.removeprefix("plain_")]
            if (high and level < (1 - BAND) * vdd) or (not high and level > BAND * vdd):
                raise BenchError(f"{line.upper()} at the far end is {level:.3g} V with word {word} at {where}, "
                                 f"expected {'high' if high else 'low'}")


def figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the driver bench has {len(runs)} runs at {condition.name}, expected one")
    values = runs[0]
    vdd, where = condition.vdd, condition.name
    period_ps = 1000 * sizes.part("sense", "cycle_ns")["cycle_ns"]
    _check_levels(values, vdd, where)
    settling = {name: values[f"driver_{name}_ps"] for name in SETTLING}
    for name, value in settling.items():
        if not 0 < value < period_ps:
            raise BenchError(f"driver_{name}_ps = {value} at {where} is not within one cycle after CLK falling")
    width = values["driver_share_width_ps"]
    if not 0 < width < period_ps / 2:
        raise BenchError(f"share pulse of {width} ps at {where} is not within the precharge phase")
    if values["driver_share_peak_v"] < (1 - BAND) * vdd:
        raise BenchError(f"the share pulse peaks at {values['driver_share_peak_v']:.3g} V at {where}, "
                         f"short of full swing")
    if values["driver_keep_min_v"] < (1 - BAND) * vdd:
        raise BenchError(f"SL of the column that keeps its bit fell to {values['driver_keep_min_v']:.3g} V at {where}")
    if values["driver_unmask_max_v"] > BAND * vdd:
        raise BenchError(f"SL of the column going from masked to searched rose to "
                         f"{values['driver_unmask_max_v']:.3g} V at {where}")
    for name in ("driver_clock_drive_fj", "driver_clock_plain_fj"):
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} at {where} is not positive")

    def window(supply, name):
        return values[f"driver_energy_{supply}_{WINDOWS[name]}_fj"]

    found = {"drive_ps": max(settling.values()),
             "drive_rise_ps": max(value for name, value in settling.items() if name.startswith("rise")),
             "drive_fall_ps": max(value for name, value in settling.items() if name.startswith("fall")),
             "share_width_ps": width, "shared_level_v": values["driver_shared_v"],
             "energy_pulse_fj": window("pulse", "keep")}
    for supply, suffix in (("drive", ""), ("plain", "_plain")):
        keep = window(supply, "keep")
        found[f"energy_keep{suffix}_fj"] = keep
        found[f"energy_clock{suffix}_fj"] = values[f"driver_clock_{supply}_fj"]
        found[f"energy_change{suffix}_fj"] = (window(supply, "change_up") + window(supply, "change_down")) / 2 - keep
        found[f"energy_unmask{suffix}_fj"] = window(supply, "unmask") - keep
        found[f"energy_mask{suffix}_fj"] = window(supply, "mask") - keep
        found[f"energy_search{suffix}_fj"] = (equations.BITS * (keep + found[f"energy_clock{suffix}_fj"])
                                              + CHANGING * found[f"energy_change{suffix}_fj"]
                                              + equations.UNMASKED_COLUMNS * found[f"energy_unmask{suffix}_fj"])
    found["energy_search_fj"] += found["energy_pulse_fj"]
    found["sharing_saving_fj"] = found["energy_search_plain_fj"] - found["energy_search_fj"]
    return found


def predicted(name, prediction, sizes, table_path="design/device_table.toml"):
    """The equations' figures, per column taken apart from their search-line, driver and equalizer terms."""
    vdd, c_sl = prediction["vdd"], prediction["c_sl_ff"]
    square = vdd * vdd
    full = c_sl * square
    terms = prediction["energy_fj"]
    shared = (terms["search lines"] - equations.UNMASKED_COLUMNS * full) / CHANGING
    keep = equations.FLOP_CLOCK_FF * square
    pulse = equations.SHARE_LINE_FF * square
    flop = (terms["search-line drivers"] - equations.BITS * keep) / (CHANGING + equations.UNMASKED_COLUMNS)
    equalizer = (terms["equalizer control"] - pulse) / CHANGING
    pin = equations.CLK_PIN_FF * square
    fo4 = devices.load_table(table_path).condition(name)["fo4_ps"]
    return {"drive_ps": prediction["drive_ps"], "share_width_ps": equations.SHARE_FO4 * fo4,
            "shared_level_v": equations.SHARED_LEVEL * vdd, "energy_change_fj": shared + flop + equalizer,
            "energy_change_plain_fj": full + flop, "energy_unmask_fj": full + flop,
            "energy_keep_fj": keep, "energy_clock_fj": pin, "energy_pulse_fj": pulse,
            "energy_search_fj": terms["search lines"] + terms["search-line drivers"] + terms["equalizer control"]
            + equations.BITS * pin}


ENERGIES = ("energy_pulse_fj", "energy_search_fj", "energy_search_plain_fj", "sharing_saving_fj",
            *(f"energy_{name}{suffix}_fj" for suffix in ("", "_plain")
              for name in ("keep", "clock", "change", "unmask", "mask")))
BENCHES = (Bench("driver", "driver.sp", PRINTS, ("tt", "ss_hot", "ff_cold", "ff_hot"), fields=fields,
                 figures=figures, predicted=predicted,
                 units={"drive_ps": "ps", "drive_rise_ps": "ps", "drive_fall_ps": "ps", "share_width_ps": "ps",
                        "shared_level_v": "V", **{name: "fJ" for name in ENERGIES}}),)
