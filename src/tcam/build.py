"""Writes every view of the cell and the tile from the sizes."""

from pathlib import Path

import gdstk

from tcam import netlist
from tcam.layout import cell as layout_cell
from tcam.layout import devices, tile
from tcam.layout import tile as layout_tile


def cell_spice(sizes, dummy=False):
    name = "tcam_dummy" if dummy else tile.CELL
    ports = devices.DUMMY_PORTS if dummy else devices.CELL_PORTS
    return netlist.subckt(name, ports, devices.cell_devices(sizes, dummy))


def tile_spice(sizes):
    words, bits = sizes.tile.words, sizes.tile.bits
    return netlist.subckt(tile.TILE, tile.tile_ports(words, bits), (),
                          tile.tile_instances(words, bits))


def core_spice(sizes):
    words, bits = sizes.array.words, sizes.array.bits
    return netlist.subckt(tile.CORE, tile.tile_ports(words, bits, dummy=True), (),
                          tile.tile_instances(words, bits, dummy=True))


def write_netlists(sizes, folder):
    from tcam import periphery

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = cell_spice(sizes)
    dummy = cell_spice(sizes, dummy=True)
    files = {
        tile.CELL: netlist.netlist_file("ternary CAM cell, written by tcam.build from design/sizes.toml", [cell]),
        tile.DUMMY: netlist.netlist_file("dummy word cell, written by tcam.build from design/sizes.toml", [dummy]),
        tile.TILE: netlist.netlist_file("tile of ternary CAM cells, written by tcam.build from design/sizes.toml",
                                        [cell, tile_spice(sizes)]),
        tile.CORE: netlist.netlist_file("array core with its dummy word, written by tcam.build from design/sizes.toml",
                                        [cell, dummy, core_spice(sizes)]),
    }
    # A sizes file of the array cells alone, as the tile cases use, has no periphery to write.
    if sizes.periphery:
        files["periphery"] = periphery.netlist_text(sizes)
    paths = []
    for name, text in files.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def write_layouts(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, plan = layout_cell.draw_cell(sizes, tile.CELL)
    dummy, _ = layout_cell.draw_cell(sizes, tile.DUMMY, dummy=True)
    tile_cell = layout_tile.draw_tile(tile.TILE, sizes.tile.words, sizes.tile.bits, cell, plan)
    core = layout_tile.draw_tile(tile.CORE, sizes.array.words, sizes.array.bits, cell, plan, dummy)
    paths = []
    for top in (cell, dummy, tile_cell, core):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path = folder / f"{top.name}.gds"
        library.write_gds(path)
        paths.append(path)
    return paths
