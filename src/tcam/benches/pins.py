"""Pins bench: the capacitance that each block input pin puts on its source."""

from tcam import devices, equations
from tcam.benches import clock
from tcam.benches.bench import Bench, BenchError

PINS = ("clk", "search", "mask")
WAYS = ("low", "high", "rise", "fall", "mid_rise", "mid_fall")
# The small-signal figure at mid-supply holds the first gate's gain, so it is printed but not
# held to the limit: an edge crosses mid-supply far faster than that gain can act.
PRINTS = tuple(f"pin_{pin}_{way}_ff" for pin in PINS for way in (*WAYS, "mid_ac"))
PIN_LIMIT_FF = 5.0
HAND_SHARE = (0.75, 1.33)   # CLK pin at a rail over its hand sum of gate capacitance


def fields(condition, sizes, lines, table_path="design/device_table.toml"):
    """The loads on pre, chgb and clk from the device table: the gates of 17 lines and 16 drivers, and the wires."""
    device = devices.load_table(table_path).condition(condition.name)
    parts = equations.parts_from_sizes(sizes)
    drivers = clock.fields(condition, sizes, lines, table_path)["driver_clk_ff"]
    return {"pre_load_ff": equations.LINES * equations.gate_ff(device, "nmos", parts.precharge_w)
                           + equations.CONTROL_WIRE_FF,
            "chgb_load_ff": equations.LINES * equations.gate_ff(device, "pmos", parts.switch_w)
                            + equations.CONTROL_WIRE_FF,
            "clk_load_ff": equations.CLK_WIRE_FF + drivers}


def hand_ff(device, sizes):
    """The CLK pin at each rail from the device table: the pin inverter's gates, one device on and one off."""
    s = sizes.part("clock", "pin_n_w", "pin_p_w", "l")

    def gate(kind, width, state):
        return device[f"{kind}_cgg{state}_ff_per_um"] * width * s["l"] / 0.13

    return {"low": gate("nmos", s["pin_n_w"], "_off") + gate("pmos", s["pin_p_w"], ""),
            "high": gate("nmos", s["pin_n_w"], "") + gate("pmos", s["pin_p_w"], "_off")}


def worst_pin(values):
    """(pin, capacitance) of the largest pin, each pin taken at its largest way."""
    found = {pin: max(values[f"pin_{pin}_{way}_ff"] for way in WAYS) for pin in PINS}
    pin = max(found, key=found.get)
    return pin, found[pin]


def figures(condition, runs, sizes, table_path="design/device_table.toml"):
    if len(runs) != 1:
        raise BenchError(f"the pins bench has {len(runs)} runs at {condition.name}, expected one")
    values = dict(runs[0])
    missing = [name for name in PRINTS if name not in values]
    if missing:
        raise BenchError(f"the pins bench at {condition.name} gives no {', '.join(missing)}")
    for name in PRINTS:
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} at {condition.name} is not positive")

    # PIN FIGURES
    for pin in PINS:
        values[f"pin_{pin}_ff"] = max(values[f"pin_{pin}_{way}_ff"] for way in WAYS)
    pin, worst = worst_pin(values)
    if worst > PIN_LIMIT_FF:
        raise BenchError(f"the {pin.upper()} pin loads its source with {worst:.3g} fF at {condition.name}, "
                         f"above {PIN_LIMIT_FF} fF")
    values["pin_worst_ff"] = worst

    # HAND CHECK
    # The pin inverter at a rail has no gain, so the small-signal figure is its gate capacitance.
    device = devices.load_table(table_path).condition(condition.name)
    least, most = HAND_SHARE
    for rail, hand in hand_ff(device, sizes).items():
        share = values[f"pin_clk_{rail}_ff"] / hand
        if not least <= share <= most:
            raise BenchError(f"the CLK pin at the {rail} rail is {share:.2f} times its hand sum of {hand:.3g} fF "
                             f"at {condition.name}, outside {least} to {most}")
        values[f"pin_clk_{rail}_hand_ff"] = hand
    return values


def predicted(name, prediction, sizes):
    return {"pin_clk_ff": equations.CLK_PIN_FF, "pin_search_ff": equations.SEARCH_PIN_FF,
            "pin_mask_ff": equations.MASK_PIN_FF}


BENCHES = (Bench("pins", "pins.sp", PRINTS, ("tt",), fields=fields, figures=figures, predicted=predicted,
                 units={name: "fF" for name in (*PRINTS, *(f"pin_{pin}_ff" for pin in PINS), "pin_worst_ff",
                                                "pin_clk_low_hand_ff", "pin_clk_high_hand_ff")}),)
