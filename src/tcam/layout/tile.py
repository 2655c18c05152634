"""Tile of mirrored cells with a tap column, signed off before the array."""

from tcam.layout.devices import CELL_PORTS
from tcam.netlist import Instance

CELL = "tcam_cell"
TILE = "tcam_tile"


def tile_ports(words, bits):
    ports = []
    for bit in range(bits):
        ports += [f"BL{bit}", f"BLB{bit}", f"SL{bit}", f"SLB{bit}"]
    for word in range(words):
        ports += [f"WLX{word}", f"WLY{word}", f"ML{word}"]
    return ports + ["VDD", "VSS"]


def cell_nets(word, bit):
    nets = {"BL": f"BL{bit}", "BLB": f"BLB{bit}", "SL": f"SL{bit}", "SLB": f"SLB{bit}",
            "WLX": f"WLX{word}", "WLY": f"WLY{word}", "ML": f"ML{word}", "VDD": "VDD", "VSS": "VSS"}
    return tuple(nets[port] for port in CELL_PORTS)


def tile_instances(words, bits):
    return [Instance(f"c{word}_{bit}", CELL, cell_nets(word, bit))
            for word in range(words) for bit in range(bits)]
