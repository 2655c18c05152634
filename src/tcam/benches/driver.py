"""Search-line driver bench: setup, hold, energy per column and input loads."""

from tcam import devices, equations
from tcam.benches import clock
from tcam.benches.bench import Bench, BenchError
from tcam.layout import cell, rules
from tcam.netlist import subckt
from tcam.periphery.driver import PORTS, driver_devices

# Metal2 sheet resistance, typical corner of the kit's Magic extraction rules (88 milliohm per square)
METAL2_OHM_PER_SQUARE = 0.088
FIRST_FALL_NS = 1.0
INPUT_PS = 200.0           # SEARCH and MASK edges after CLK falling
HOLD_PS = 50.0             # first input edge after CLK rising, the hold time the bench asks for
TURN_PS = 600.0
LAST_PS = 1000.0
WINDOW_NS = 0.1            # an energy window starts this long after CLK falling
PIN_FF = 5.0               # most a SEARCH or MASK pin may load its source with
BAND = 0.1                 # settled within this share of the supply of its rail
CHANGING = equations.TOGGLE_SHARE * equations.BITS

# (search, mask) latched in each cycle; cycles 10 to 14 toggle their inputs while CLK is high
WORDS = ((0, 1), (0, 0), (1, 0), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (1, 1),
         (0, 1), (1, 0), (0, 0), (1, 0), (0, 1), (0, 0))
HOLDING = range(10, 15)
SETTLING = ("slb_rise_unmask", "sl_rise_up", "slb_fall_up", "slb_rise_down", "sl_fall_down", "slb_fall_mask",
            "sl_rise_unmask", "sl_fall_mask")
WINDOWS = {"unmask": (2, 8), "change": (3, 5), "keep": (4,), "mask": (6, 9), "masked": (7,)}
LINES = ("sl", "slb")
PINS = ("clk", "search", "mask")

PRINTS = (tuple(f"driver_{name}_ps" for name in SETTLING)
          + tuple(f"driver_{name}_stage_ps" for name in SETTLING)
          + tuple(f"driver_{line}_{cycle}_v" for cycle in range(1, len(WORDS) + 1) for line in LINES)
          + tuple(f"driver_hold_{cycle}_{line}_{side}_v" for cycle in HOLDING for line in LINES
                  for side in ("max", "min"))
          + tuple(f"driver_energy_{cycle}_fj" for cycle in range(2, 10))
          + tuple(f"driver_{pin}_ff" for pin in PINS))


def word_pitch_um(sizes):
    return 2 * cell.plan_cell(sizes).half


def fields(condition, sizes, lines):
    period = sizes.part("sense", "cycle_ns")["cycle_ns"]
    found = {"period_ns": period, "first_ns": FIRST_FALL_NS, "input_ps": INPUT_PS, "hold_ps": HOLD_PS,
             "turn_ps": TURN_PS, "last_ps": LAST_PS, "word_ff": lines["sl_rise_ff"] / equations.WORDS,
             "word_ohm": METAL2_OHM_PER_SQUARE * word_pitch_um(sizes) / rules.mx_width}
    for cycle in range(1, len(WORDS) + 2):
        found[f"fall_{cycle}"] = FIRST_FALL_NS + (cycle - 1) * period
    for cycle in range(1, len(WORDS) + 1):
        found[f"rise_{cycle}"] = found[f"fall_{cycle}"] + period / 2
        found[f"level_{cycle}"] = found[f"rise_{cycle}"] - 0.05
    for cycle in range(2, 11):
        found[f"window_{cycle}"] = found[f"fall_{cycle}"] + WINDOW_NS
    input_ns = INPUT_PS / 1000
    found["clk_from"], found["clk_to"] = found["rise_4"] - 0.1, found["rise_4"] + 0.5
    found["search_from"], found["search_to"] = found["fall_3"] + input_ns - 0.05, found["fall_3"] + input_ns + 0.45
    found["mask_from"], found["mask_to"] = found["fall_6"] + input_ns - 0.05, found["fall_6"] + input_ns + 0.45
    found["stop_ns"] = found[f"rise_{len(WORDS)}"]
    return found


def _expected(word):
    search, mask = word
    return {"sl": bool(search and not mask), "slb": bool(not search and not mask)}


def _check_levels(values, vdd, where):
    for cycle, word in enumerate(WORDS, start=1):
        for line, high in _expected(word).items():
            level = values[f"driver_{line}_{cycle}_v"]
            if (high and level < (1 - BAND) * vdd) or (not high and level > BAND * vdd):
                raise BenchError(f"{line.upper()} at the far end is {level:.3g} V at the end of cycle {cycle} at "
                                 f"{where}, expected {'high' if high else 'low'}")


def hold_excursion_v(values, vdd, where):
    """The furthest a far end moved from its latched rail while CLK was high and the inputs toggled."""
    worst = 0.0
    for cycle in HOLDING:
        for line, high in _expected(WORDS[cycle - 1]).items():
            low_end, high_end = values[f"driver_hold_{cycle}_{line}_min_v"], values[f"driver_hold_{cycle}_{line}_max_v"]
            moved = vdd - low_end if high else high_end
            if moved > BAND * vdd:
                raise BenchError(f"{line.upper()} moved {moved:.3g} V from its rail while CLK was high in cycle "
                                 f"{cycle} at {where}, so the latch does not hold")
            worst = max(worst, moved)
    return worst


def line_ff(condition, sizes, device, line_table="design/line_caps.toml"):
    """C_SL as the equations take it: the extracted rising line and the output stage's drains."""
    lines = equations.load_lines(line_table).at(condition.corner, sizes.compare.search_w)
    s = sizes.part("driver", "n_w", "p_w")
    return lines["sl_rise_ff"] + equations.drain_ff(device, "pmos", s["p_w"]) + equations.drain_ff(device, "nmos",
                                                                                                 s["n_w"])


def gate_loads_ff(device, sizes):
    text = subckt("tcam_sl_driver", PORTS, driver_devices(sizes))
    return {pin: clock.gate_load_ff(text, pin, device) for pin in PINS}


def figures(condition, runs, sizes, table_path="design/device_table.toml", line_table="design/line_caps.toml"):
    if len(runs) != 1:
        raise BenchError(f"the driver bench has {len(runs)} runs at {condition.name}, expected one")
    values = runs[0]
    vdd, where = condition.vdd, condition.name
    square = vdd * vdd
    device = devices.load_table(table_path).condition(condition.name)
    low_phase_ps = 500 * sizes.part("sense", "cycle_ns")["cycle_ns"] - INPUT_PS

    # timing
    _check_levels(values, vdd, where)
    settling = {name: values[f"driver_{name}_ps"] for name in SETTLING}
    stages = {name: values[f"driver_{name}_stage_ps"] for name in SETTLING}
    for name, value in settling.items():
        if not 0 < value < low_phase_ps:
            raise BenchError(f"driver_{name}_ps = {value} at {where} does not settle before CLK rises")
        if not 0 < stages[name] < value:
            raise BenchError(f"driver_{name}_stage_ps = {stages[name]} at {where} is not between the input edge "
                             f"and the settled line")
    found = {"drive_ps": max(settling.values()),
             "drive_rise_ps": max(value for name, value in settling.items() if "_rise_" in name),
             "drive_fall_ps": max(value for name, value in settling.items() if "_fall_" in name),
             "stage_ps": max(stages.values())}
    found["stages_fo4"] = found["stage_ps"] / device["fo4_ps"]
    found["hold_v"] = hold_excursion_v(values, vdd, where)

    # input loads
    for pin in PINS:
        value = values[f"driver_{pin}_ff"]
        if value <= 0:
            raise BenchError(f"driver_{pin}_ff = {value} at {where} is not positive")
        if pin != "clk" and value > PIN_FF:
            raise BenchError(f"the {pin.upper()} pin loads its source with {value:.3g} fF at {where}, "
                             f"more than {PIN_FF:g} fF")
        found[f"{pin}_ff"] = value
    for pin, value in gate_loads_ff(device, sizes).items():
        found[f"{pin}_gate_ff"] = value

    # energy per column and cycle
    def window(name):
        cycles = WINDOWS[name]
        return sum(values[f"driver_energy_{cycle}_fj"] for cycle in cycles) / len(cycles)

    keep = window("keep")
    found["energy_keep_fj"] = keep
    for name in ("change", "unmask", "mask", "masked"):
        found[f"energy_{name}_fj"] = window(name) - keep
    for name in ("change", "unmask"):
        if found[f"energy_{name}_fj"] <= 0:
            raise BenchError(f"energy_{name}_fj = {found[f'energy_{name}_fj']} at {where} is not positive")
    c_sl = line_ff(condition, sizes, device, line_table)
    found["c_sl_ff"] = c_sl
    found["keep_ff"] = keep / square
    found["change_ff"] = found["energy_change_fj"] / square - c_sl
    found["unmask_ff"] = found["energy_unmask_fj"] / square - c_sl
    found["change_mean_ff"] = ((CHANGING * found["change_ff"] + equations.UNMASKED_COLUMNS * found["unmask_ff"])
                               / (CHANGING + equations.UNMASKED_COLUMNS))

    # mean search of 16 columns, the lines counted apart as in the equations
    found["energy_search_fj"] = (equations.BITS * keep + CHANGING * found["energy_change_fj"]
                                 + equations.UNMASKED_COLUMNS * found["energy_unmask_fj"])
    found["energy_lines_fj"] = (CHANGING + equations.UNMASKED_COLUMNS) * c_sl * square
    found["energy_drivers_fj"] = found["energy_search_fj"] - found["energy_lines_fj"]
    return found


def predicted(name, prediction, sizes):
    vdd, c_sl = prediction["vdd"], prediction["c_sl_ff"]
    square = vdd * vdd
    terms = prediction["energy_fj"]
    change = (c_sl + equations.DRIVER_CHANGE_FF) * square
    return {"drive_ps": prediction["drive_ps"], "c_sl_ff": c_sl,
            "keep_ff": equations.DRIVER_KEEP_FF, "change_mean_ff": equations.DRIVER_CHANGE_FF,
            "clk_ff": equations.DRIVER_CLK_FF,
            "stages_fo4": equations.DRIVER_STAGES,
            "energy_keep_fj": equations.DRIVER_KEEP_FF * square, "energy_change_fj": change,
            "energy_unmask_fj": change, "energy_lines_fj": terms["search lines"],
            "energy_drivers_fj": terms["search-line drivers"],
            "energy_search_fj": terms["search lines"] + terms["search-line drivers"]}


UNITS = {**{name: "ps" for name in ("drive_ps", "drive_rise_ps", "drive_fall_ps", "stage_ps")},
         "stages_fo4": "FO4", "hold_v": "V",
         **{name: "fF" for name in ("c_sl_ff", "keep_ff", "change_ff", "unmask_ff", "change_mean_ff",
                                    *(f"{pin}{suffix}_ff" for pin in PINS for suffix in ("", "_gate")))},
         **{f"energy_{name}_fj": "fJ" for name in ("keep", "change", "unmask", "mask", "masked", "search", "lines",
                                                    "drivers")}}
BENCHES = (Bench("driver", "driver.sp", PRINTS, ("tt", "ss_hot", "ff_cold", "ff_hot"), fields=fields,
                 figures=figures, predicted=predicted, units=UNITS),)
