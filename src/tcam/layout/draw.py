"""Drawing primitives on the SG13G2 grid."""

import math

import gdstk

from tcam.layout import rules as r


def snap(value):
    return round(round(value / r.GRID) * r.GRID, 4)


def snap_up(value):
    """Next grid point at or above the value, for sizes set by an area rule."""
    return round(math.ceil(round(value / r.GRID, 6)) * r.GRID, 4)


class Canvas:
    """A gdstk cell with rule-aware shapes."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on layer {layer}: {x0},{y0} {x1},{y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        """Rectangle of the given size centred on (x, y)."""
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # CONTACTS AND VIAS
    def cont(self, x, y, m1_horizontal=True):
        """Contact with a Metal1 pad whose endcap runs along one axis."""
        half = r.cont_size / 2
        self.box(r.CONT, x, y, r.cont_size, r.cont_size)
        long = r.cont_size + 2 * r.m1_endcap_cont
        if m1_horizontal:
            self.box(r.METAL1, x, y, long, r.cont_size + 2 * r.m1_enclose_cont)
        else:
            self.box(r.METAL1, x, y, r.cont_size + 2 * r.m1_enclose_cont, long)
        return half

    def poly_cont(self, x, y, m1_horizontal=True):
        """Contact on GatPoly with its poly pad and Metal1."""
        pad = r.cont_size + 2 * r.poly_enclose_cont
        self.box(r.GATPOLY, x, y, pad, pad)
        self.cont(x, y, m1_horizontal)

    def via1(self, x, y, m1_horizontal=True, m2_pad=True, lone=True):
        size = r.via_size
        self.box(r.VIA1, x, y, size, size)
        short1 = size + 2 * r.m1_enclose_via1
        long1 = size + 2 * r.m1_endcap_via1
        if lone:
            # a pad on no wire must also meet M1.d
            long1 = max(long1, snap_up(r.m1_area / short1))
        self.box(r.METAL1, x, y, *((long1, short1) if m1_horizontal else (short1, long1)))
        if m2_pad:
            self._upper_pad(r.METAL2, x, y, False)

    def via2(self, x, y, m2_pad=True, m3_pad=True, m2_horizontal=True):
        """Via2; a pad is left out where a track already encloses the via."""
        self.box(r.VIA2, x, y, r.via_size, r.via_size)
        if m2_pad:
            self._upper_pad(r.METAL2, x, y, m2_horizontal)
        if m3_pad:
            self._upper_pad(r.METAL3, x, y, True)

    def via3(self, x, y, m3_pad=True, m4_pad=True):
        self.box(r.VIA3, x, y, r.via_size, r.via_size)
        if m3_pad:
            self._upper_pad(r.METAL3, x, y, True)
        if m4_pad:
            self._upper_pad(r.METAL4, x, y, False)

    def _upper_pad(self, layer, x, y, horizontal):
        long = r.via_size + 2 * r.mx_endcap_via
        short = max(r.via_size + 2 * r.mx_enclose_via, r.mx_width)
        # Mn.d asks 0.144 um2 of metal, more than a bare via pad
        long = max(long, r.mx_area / short)
        self.box(layer, x, y, *((long, short) if horizontal else (short, long)))

    # PINS
    def pin(self, layer, name, x0, y0, x1, y1):
        """Port label and pin shape on a metal layer, inside the drawn metal."""
        self.rect((layer[0], r.PIN_DATATYPE), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=layer[0], texttype=r.TEXT_DATATYPE))
