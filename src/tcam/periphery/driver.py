"""Search-line driver: one single-phase latch per column, transparent while clk is low."""

from tcam import kit
from tcam.netlist import Device, subckt
from tcam.periphery import gates

PORTS = ("search", "mask", "clk", "sl", "slb", "vdd", "vss")
KEYS = ("n_w", "p_w", "l", "input_n_w", "input_p_w", "code_n_w", "code_p_w", "code_clock_w",
        "drive_n_w", "drive_p_w", "drive_clock_w")


# Each line has a code stage, NOR(data, mask) with a clocked pMOS in its pull-up, and a
# drive stage, an inverter with a clocked pMOS in its pull-up, ahead of the output
# inverter. While clk is high the code node can only fall and the drive node cannot
# move, so the drive node holds the line's state dynamically through the race.
def _line(line, data, s):
    code, drive, length = f"{line}_code", f"{line}_drive", s["l"]

    # code stage; the clocked device sits next to the code node, so that no inner node
    # of the stack can share its charge onto a low code node while clk is high
    found = [Device(f"{line}_code_pm", kit.PMOS, f"{line}_code_y", "mask", "vdd", "vdd", s["code_p_w"], length),
             Device(f"{line}_code_pd", kit.PMOS, f"{line}_code_x", data, f"{line}_code_y", "vdd", s["code_p_w"], length),
             Device(f"{line}_code_clock", kit.PMOS, code, "clk", f"{line}_code_x", "vdd", s["code_clock_w"], length),
             Device(f"{line}_code_nd", kit.NMOS, code, data, "vss", "vss", s["code_n_w"], length),
             Device(f"{line}_code_nm", kit.NMOS, code, "mask", "vss", "vss", s["code_n_w"], length)]

    # drive stage
    found += [Device(f"{line}_drive_clock", kit.PMOS, f"{line}_drive_x", "clk", "vdd", "vdd", s["drive_clock_w"], length),
              Device(f"{line}_drive_p", kit.PMOS, drive, code, f"{line}_drive_x", "vdd", s["drive_p_w"], length),
              Device(f"{line}_drive_n", kit.NMOS, drive, code, "vss", "vss", s["drive_n_w"], length)]

    # output
    found += gates.inverter(f"{line}_out", line, drive, s["n_w"], s["p_w"], length)
    return found


def driver_devices(sizes):
    s = sizes.part("driver", *KEYS)
    found = gates.inverter("input", "search_b", "search", s["input_n_w"], s["input_p_w"], s["l"])
    found += _line("sl", "search_b", s)
    found += _line("slb", "search", s)
    return found


def subckts(sizes):
    return [subckt("tcam_sl_driver", PORTS, driver_devices(sizes))]
