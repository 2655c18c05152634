"""CLK pin buffer, release and clock buffers: CLK to the precharge devices, the charge switches and the drivers."""

from tcam import kit
from tcam.netlist import Device, subckt
from tcam.periphery import gates

PORTS = ("clk_in", "strobeb", "clk", "pre", "chgb", "vdd", "vss")
KEYS = ("pin_n_w", "pin_p_w", "buffer_n_w", "buffer_p_w", "pre_n_w", "pre_p_w", "nand_clock_n_w",
        "nand_strobe_n_w", "nand_clock_p_w", "nand_strobe_p_w", "clk_n_w", "clk_p_w", "l")


def subckts(sizes):
    s = sizes.part("clock", *KEYS)
    length = s["l"]
    found = []

    # PIN BUFFER
    found += gates.inverter("pin", "clk_in_b", "clk_in", s["pin_n_w"], s["pin_p_w"], length)
    found += gates.inverter("buffer", "clk_buffered", "clk_in_b", s["buffer_n_w"], s["buffer_p_w"], length)

    # RELEASE
    # Every gate is skewed towards the edge at CLK rising. The nMOS on strobeb sits next to
    # the rail, so the inner node is already low when CLK rises.
    found += gates.inverter("pre", "pre", "clk_buffered", s["pre_n_w"], s["pre_p_w"], length)
    found += [Device("nand_na", kit.NMOS, "chgb", "clk_buffered", "nand_x", "vss", s["nand_clock_n_w"], length),
              Device("nand_nb", kit.NMOS, "nand_x", "strobeb", "vss", "vss", s["nand_strobe_n_w"], length),
              Device("nand_pa", kit.PMOS, "chgb", "clk_buffered", "vdd", "vdd", s["nand_clock_p_w"], length),
              Device("nand_pb", kit.PMOS, "chgb", "strobeb", "vdd", "vdd", s["nand_strobe_p_w"], length)]

    # CLK TO THE DRIVERS
    # Taken from the pin buffer's first stage, so that the drivers' load stays off the release path
    found += gates.inverter("clk", "clk", "clk_in_b", s["clk_n_w"], s["clk_p_w"], length)
    return [subckt("tcam_clock", PORTS, found)]
