"""Static CMOS gates as device lists, for the periphery writers."""

from tcam import kit
from tcam.netlist import Device


# In the two-input gates input a sits next to the output and b next to the rail,
# so that b can toggle under a held a without charging the inner node.
def inverter(name, output, gate, n_w, p_w, length):
    return [Device(f"{name}_n", kit.NMOS, output, gate, "vss", "vss", n_w, length),
            Device(f"{name}_p", kit.PMOS, output, gate, "vdd", "vdd", p_w, length)]


def nand(name, output, a, b, n_w, p_w, length):
    return [Device(f"{name}_na", kit.NMOS, output, a, f"{name}_x", "vss", n_w, length),
            Device(f"{name}_nb", kit.NMOS, f"{name}_x", b, "vss", "vss", n_w, length),
            Device(f"{name}_pa", kit.PMOS, output, a, "vdd", "vdd", p_w, length),
            Device(f"{name}_pb", kit.PMOS, output, b, "vdd", "vdd", p_w, length)]


def nor(name, output, a, b, n_w, p_w, length):
    return [Device(f"{name}_na", kit.NMOS, output, a, "vss", "vss", n_w, length),
            Device(f"{name}_nb", kit.NMOS, output, b, "vss", "vss", n_w, length),
            Device(f"{name}_pa", kit.PMOS, output, a, f"{name}_x", "vdd", p_w, length),
            Device(f"{name}_pb", kit.PMOS, f"{name}_x", b, "vdd", "vdd", p_w, length)]


def aoi22(name, output, a, b, c, d, n_w, p_w, length):
    """NOT((a AND b) OR (c AND d))."""
    return [Device(f"{name}_na", kit.NMOS, output, a, f"{name}_xa", "vss", n_w, length),
            Device(f"{name}_nb", kit.NMOS, f"{name}_xa", b, "vss", "vss", n_w, length),
            Device(f"{name}_nc", kit.NMOS, output, c, f"{name}_xc", "vss", n_w, length),
            Device(f"{name}_nd", kit.NMOS, f"{name}_xc", d, "vss", "vss", n_w, length),
            Device(f"{name}_pa", kit.PMOS, f"{name}_y", a, "vdd", "vdd", p_w, length),
            Device(f"{name}_pb", kit.PMOS, f"{name}_y", b, "vdd", "vdd", p_w, length),
            Device(f"{name}_pc", kit.PMOS, output, c, f"{name}_y", "vdd", p_w, length),
            Device(f"{name}_pd", kit.PMOS, output, d, f"{name}_y", "vdd", p_w, length)]
