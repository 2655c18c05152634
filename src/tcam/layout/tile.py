"""Tile of mirrored cells with a tap column, signed off before the array."""

import math

import gdstk

from tcam.layout import rules as r
from tcam.layout.cell import CONTACT_REGION, M2_SQUARE
from tcam.layout.devices import CELL_PORTS, DUMMY_PORTS
from tcam.layout.draw import Canvas, snap_up
from tcam.netlist import Instance

CELL = "tcam_cell"
DUMMY = "tcam_dummy"
TILE = "tcam_tile"
CORE = "tcam_core"  # words by bits of the array with the dummy word on the far end of the search lines
DUMMY_LINE = "DML"


def tile_ports(words, bits, dummy=False):
    ports = []
    for bit in range(bits):
        ports += [f"BL{bit}", f"BLB{bit}", f"SL{bit}", f"SLB{bit}"]
    for word in range(words):
        ports += [f"WLX{word}", f"WLY{word}", f"ML{word}"]
    if dummy:
        ports.append(DUMMY_LINE)
    return ports + ["VDD", "VSS"]


def cell_nets(word, bit):
    nets = {"BL": f"BL{bit}", "BLB": f"BLB{bit}", "SL": f"SL{bit}", "SLB": f"SLB{bit}",
            "WLX": f"WLX{word}", "WLY": f"WLY{word}", "ML": f"ML{word}", "VDD": "VDD", "VSS": "VSS"}
    return tuple(nets[port] for port in CELL_PORTS)


def dummy_nets(bit):
    nets = {"SL": f"SL{bit}", "SLB": f"SLB{bit}", "ML": DUMMY_LINE, "VDD": "VDD", "VSS": "VSS"}
    return tuple(nets[port] for port in DUMMY_PORTS)


def tile_instances(words, bits, dummy=False):
    instances = [Instance(f"c{word}_{bit}", CELL, cell_nets(word, bit))
                 for word in range(words) for bit in range(bits)]
    if dummy:
        instances += [Instance(f"d{bit}", DUMMY, dummy_nets(bit)) for bit in range(bits)]
    return instances


# LAYOUT
def _unlabelled(cell):
    """Copy of the cell without its labels, so the tile's nets take the tile's names."""
    copy = cell.copy(cell.name)
    copy.remove(*copy.labels)
    return copy


def _place(tile_cell, cell, plan, word, bit):
    width, height = plan.width, 2 * plan.half
    flip_x, flip_y = bit % 2 == 1, word % 2 == 1
    x = (bit + 1) * width if flip_x else bit * width
    y = word * height
    if flip_x and flip_y:
        tile_cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi))
    elif flip_x:
        tile_cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
    elif flip_y:
        tile_cell.add(gdstk.Reference(cell, (x, y), x_reflection=True))
    else:
        tile_cell.add(gdstk.Reference(cell, (x, y)))


def _column_x(plan, bit, x):
    """A cell's x coordinate in the tile, for a column that is mirrored on odd bits."""
    return (bit + 1) * plan.width - x if bit % 2 else bit * plan.width + x


def draw_tile(name, words, bits, cell, plan, dummy=None):
    """Words by bits of the cell, and a row of the dummy cell above the last word where given."""
    canvas = Canvas(name)
    core = _unlabelled(cell)
    for word in range(words):
        for bit in range(bits):
            _place(canvas.cell, core, plan, word, bit)
    rows = words
    if dummy is not None:
        dummy_core = _unlabelled(dummy)
        for bit in range(bits):
            _place(canvas.cell, dummy_core, plan, words, bit)
        rows += 1

    half = plan.half
    bottom, top = -half, (2 * rows - 1) * half
    rails = [bottom + 2 * half * index for index in range(rows + 1)]
    track_end = r.via_size / 2 + r.mx_endcap_via

    # TAP COLUMN
    # substrate tie strip, its via pads clear of the cells' wordline bars on the left edge
    square = M2_SQUARE
    ptap_x = -(r.mx_width / 2 + r.mx_space + square / 2)
    ptap_right = ptap_x + CONTACT_REGION / 2
    psd_right = ptap_right + r.psd_enclose_pactiv_pwell
    ptap_left = ptap_right - CONTACT_REGION
    strip_end = CONTACT_REGION / 2
    canvas.rect(r.ACTIV, ptap_left, bottom - strip_end, ptap_right, top + strip_end)
    psd_end = strip_end + max(r.psd_enclose_pactiv_pwell, r.psd_enclose_pcont - r.activ_enclose_cont)
    canvas.rect(r.PSD, ptap_left - r.psd_enclose_pactiv_pwell, bottom - psd_end, psd_right, top + psd_end)
    # NWell tie strip in a well of its own
    nwell_right = ptap_left - r.nwell_space_ptie
    ntap_right = nwell_right - r.nwell_enclose_ntie
    ntap_x = ntap_right - CONTACT_REGION / 2
    ntap_left = ntap_right - CONTACT_REGION
    nwell_left = min(ntap_left - r.nwell_enclose_ntie, nwell_right - r.nwell_width)
    canvas.rect(r.ACTIV, ntap_left, bottom - strip_end, ntap_right, top + strip_end)
    well_end = strip_end + r.nwell_enclose_ntie
    canvas.rect(r.NWELL, nwell_left, bottom - well_end, nwell_right, top + well_end)

    # ties to VSS on every Metal3 rail, to VDD on a Metal2 track
    m3_left = ptap_x - r.mx_area / r.mx_width / 2
    for y in rails:
        canvas.cont(ptap_x, y)
        # a horizontal pad keeps clear of the VDD bar and track
        canvas.via1(ptap_x, y, m2_pad=False)
        # square, clear of the VDD bar above and of the cells' wordline stacks beside it
        canvas.via2(ptap_x, y, m2_pad=False, m3_pad=False)
        canvas.box(r.METAL2, ptap_x, y, square, square)
        canvas.rect(r.METAL3, m3_left, y - r.mx_width / 2, 0, y + r.mx_width / 2)
    ntap_rows = sorted(set(rails + [2 * half * row for row in range(rows)]))
    for y in ntap_rows:
        canvas.cont(ntap_x, y)
        canvas.via1(ntap_x, y, m2_pad=False)
    canvas.rect(r.METAL1, ntap_x - r.m1_width / 2, bottom, ntap_x + r.m1_width / 2, top)
    canvas.rect(r.METAL1, ptap_x - r.m1_width / 2, bottom, ptap_x + r.m1_width / 2, top)

    # VDD bar above the top word, joining every column's VDD track
    # clear of the tie pads and of the cells' edge pads, which reach past the top row
    edge_pad = snap_up(r.mx_area / r.mx_width) / 2
    bar_y = top + max(track_end, square / 2, edge_pad) + r.mx_space + r.mx_width / 2
    vdd_x = [ntap_x] + [_column_x(plan, bit, plan.p1)
                        for bit in range(bits)]
    canvas.rect(r.METAL2, ntap_x - r.mx_width / 2, bottom - track_end, ntap_x + r.mx_width / 2,
                bar_y + r.mx_width / 2)
    for x in vdd_x[1:]:
        canvas.rect(r.METAL2, x - r.mx_width / 2, top, x + r.mx_width / 2, bar_y + r.mx_width / 2)
    canvas.rect(r.METAL2, min(vdd_x) - r.mx_width / 2, bar_y - r.mx_width / 2,
                max(vdd_x) + r.mx_width / 2, bar_y + r.mx_width / 2)

    # PINS
    size = r.via_size
    cell_tracks = {"BL": plan.l_contact, "BLB": plan.r_contact, "SL": plan.sl_track, "SLB": plan.slb_track}
    for bit in range(bits):
        for track, x in cell_tracks.items():
            x = _column_x(plan, bit, x)
            canvas.pin(r.METAL2, f"{track}{bit}", x - r.mx_width / 2, plan.pitch - size / 2,
                       x + r.mx_width / 2, plan.pitch + size / 2)
    lines = {"WLX": plan.wordline, "WLY": -plan.wordline, "ML": 0.0}
    for word in range(words):
        sign = -1 if word % 2 else 1
        centre = 2 * half * word
        for name, offset in lines.items():
            y = centre + sign * offset
            x = plan.width / 2
            canvas.pin(r.METAL3, f"{name}{word}", x - size / 2, y - r.mx_width / 2, x + size / 2,
                       y + r.mx_width / 2)
    if dummy is not None:
        y = 2 * half * words
        canvas.pin(r.METAL3, DUMMY_LINE, plan.width / 4 - size / 2, y - r.mx_width / 2, plan.width / 4 + size / 2,
                   y + r.mx_width / 2)
    canvas.pin(r.METAL2, "VDD", ntap_x - r.mx_width / 2, bar_y - r.mx_width / 2,
               ntap_x + r.mx_width / 2, bar_y + r.mx_width / 2)
    canvas.pin(r.METAL3, "VSS", m3_left, bottom - r.mx_width / 2, m3_left + size, bottom + r.mx_width / 2)
    return canvas.cell
