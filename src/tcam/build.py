"""Writes every view of the cell and the tile from the sizes."""

from pathlib import Path

from tcam import netlist
from tcam.layout import devices, tile


def cell_spice(sizes, dummy=False):
    name = "tcam_dummy" if dummy else tile.CELL
    ports = devices.DUMMY_PORTS if dummy else devices.CELL_PORTS
    return netlist.subckt(name, ports, devices.cell_devices(sizes, dummy))


def tile_spice(sizes):
    words, bits = sizes.tile.words, sizes.tile.bits
    return netlist.subckt(tile.TILE, tile.tile_ports(words, bits), (),
                          tile.tile_instances(words, bits))


def write_netlists(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = cell_spice(sizes)
    files = {
        tile.CELL: netlist.netlist_file("ternary CAM cell, written by tcam.build from design/sizes.toml", [cell]),
        "tcam_dummy": netlist.netlist_file("dummy word cell, written by tcam.build from design/sizes.toml",
                                           [cell_spice(sizes, dummy=True)]),
        tile.TILE: netlist.netlist_file("tile of ternary CAM cells, written by tcam.build from design/sizes.toml",
                                        [cell, tile_spice(sizes)]),
    }
    paths = []
    for name, text in files.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths
