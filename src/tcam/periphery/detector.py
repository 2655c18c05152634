"""Dummy word and the detector on its match line, which ends the race."""

from tcam import kit
from tcam.netlist import Device, Instance, subckt

DETECTOR_PORTS = ("dml", "vdet", "clk", "strobeb", "vdd", "vss")
SIZE_KEYS = ("coupling_w", "coupling_l", "clock_n_w", "clock_p_w", "sample_w", "connect_w", "cancel_w", "reset_w",
             "reset_p_w", "enable_w", "inverter_n_w", "inverter_p_w", "second_n_w", "second_p_w", "third_n_w",
             "third_p_w", "fourth_n_w", "fourth_p_w", "strobe_n_w", "strobe_p_w", "l")


def dummy_word_ports(bits):
    return tuple(f"sl{bit}" for bit in range(bits)) + tuple(f"slb{bit}" for bit in range(bits)) + ("dml", "vdd", "vss")


def dummy_word(sizes):
    bits = sizes.array.bits
    lead = sizes.part("sense", "lead_columns")["lead_columns"]
    cells = [Instance(f"column{bit}", "tcam_dummy", (f"sl{bit}", f"slb{bit}", "dml", "vdd", "vss"))
             for bit in range(bits)]
    # A lead column is searched with 1 for good, so it adds one conducting search device and inner node
    cells += [Instance(f"lead{column}", "tcam_dummy", ("vdd", "vss", "dml", "vdd", "vss")) for column in range(lead)]
    return subckt("tcam_dummy_word", dummy_word_ports(bits), (), cells)


def detector_devices(sizes):
    s = sizes.part("detector", *SIZE_KEYS)
    n, p, length = kit.NMOS, kit.PMOS, s["l"]
    return [
        # CLOCK
        Device("clock_n", n, "clockb", "clk", "vss", "vss", s["clock_n_w"], length),
        Device("clock_p", p, "clockb", "clk", "vdd", "vdd", s["clock_p_w"], length),
        Device("late_n", n, "late", "clockb", "vss", "vss", s["clock_n_w"], length),
        Device("late_p", p, "late", "clockb", "vdd", "vdd", s["clock_p_w"], length),

        # COUPLING CAPACITOR
        # In precharge the line plate holds vdet while the inverter is shorted, so the input
        # comes back to the stored switching point exactly when the line reaches vdet. The
        # plate joins the line on the late clock, after the input is left floating, so the
        # line takes only the plate's small series charge.
        Device("sample", n, "plate", "clockb", "vdet", "vss", s["sample_w"], length),
        Device("connect", n, "plate", "late", "dml", "vss", s["connect_w"], length),
        Device("cancel", n, "dml", "clockb", "dml", "vss", s["cancel_w"], length),  # takes back the connect charge
        Device("coupling", n, "plate", "input", "plate", "vss", s["coupling_w"], s["coupling_l"]),

        # AUTO-ZERO
        Device("zero_n", n, "input", "clockb", "first", "vss", s["reset_w"], length),
        Device("zero_p", p, "input", "clk", "first", "vdd", s["reset_p_w"], length),

        # FIRST INVERTER
        # Its supply opens once the detector has fired, which takes first to ground and ends
        # the crowbar current until the next precharge.
        Device("enable", p, "supply", "fired", "vdd", "vdd", s["enable_w"], length),
        Device("first_p", p, "first", "input", "supply", "vdd", s["inverter_p_w"], length),
        Device("first_n", n, "first", "input", "vss", "vss", s["inverter_n_w"], length),

        # SECOND STAGE
        # NOR of first and clockb, held low in precharge
        Device("second_enable", p, "second_supply", "clockb", "vdd", "vdd", s["second_p_w"], length),
        Device("second_p", p, "second", "first", "second_supply", "vdd", s["second_p_w"], length),
        Device("second_n", n, "second", "first", "vss", "vss", s["second_n_w"], length),
        Device("second_reset", n, "second", "clockb", "vss", "vss", s["second_n_w"], length),

        # BUFFER
        Device("third_n", n, "third", "second", "vss", "vss", s["third_n_w"], length),
        Device("third_p", p, "third", "second", "vdd", "vdd", s["third_p_w"], length),
        Device("fourth_n", n, "fired", "third", "vss", "vss", s["fourth_n_w"], length),
        Device("fourth_p", p, "fired", "third", "vdd", "vdd", s["fourth_p_w"], length),
        Device("strobe_n", n, "strobeb", "fired", "vss", "vss", s["strobe_n_w"], length),
        Device("strobe_p", p, "strobeb", "fired", "vdd", "vdd", s["strobe_p_w"], length),
    ]


def subckts(sizes):
    return [dummy_word(sizes), subckt("tcam_detector", DETECTOR_PORTS, detector_devices(sizes))]
