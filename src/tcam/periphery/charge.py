"""Match-line charge device: hold-down nMOS, pMOS current source and its switch."""

from tcam import kit, netlist

PORTS = ("ml", "pre", "chgb", "vbias", "vdd", "vss")


def charge_devices(sizes):
    charge = sizes.part("charge", "w", "l", "switch_w", "switch_l")
    hold = sizes.part("precharge", "w", "l")
    # The source sits on VDD and the switch on the match line, so the switch's edges
    # move the source's drain and not its source. The charge that the drain's fall
    # pulls out of vbias is taken by the bias cell's capacitor on vbias.
    return [
        netlist.Device("hold", kit.NMOS, "ml", "pre", "vss", "vss", hold["w"], hold["l"]),
        netlist.Device("source", kit.PMOS, "drive", "vbias", "vdd", "vdd", charge["w"], charge["l"]),
        netlist.Device("switch", kit.PMOS, "ml", "chgb", "drive", "vdd", charge["switch_w"], charge["switch_l"]),
    ]


def subckts(sizes):
    return [netlist.subckt("tcam_ml_charge", PORTS, charge_devices(sizes))]
