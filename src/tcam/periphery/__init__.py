"""Periphery of the array: every circuit a subcircuit written from design/sizes.toml."""

from tcam import netlist
from tcam.periphery import bias, charge, clock, comparator, detector, driver

MODULES = (driver, charge, comparator, bias, detector, clock)


def subckts(sizes):
    found = []
    for module in MODULES:
        found += module.subckts(sizes)
    return found


def netlist_text(sizes):
    return netlist.netlist_file("periphery of the ternary CAM, written by tcam.periphery from design/sizes.toml",
                                subckts(sizes))
