"""Layout of the ternary cell and its dummy variant."""

import math
from dataclasses import dataclass

from tcam.layout import rules as r
from tcam.layout.draw import Canvas, snap, snap_up

CONTACT_REGION = r.cont_size + 2 * r.activ_enclose_cont
POLY_PAD = r.cont_size + 2 * r.poly_enclose_cont
VIA_PAD_SHORT = r.via_size + 2 * r.m1_enclose_via1
VIA_PAD_LONG = r.via_size + 2 * r.m1_endcap_via1
VIA_PAD_LONE = snap_up(r.m1_area / VIA_PAD_SHORT)  # a via pad on no wire, long enough for M1.d
M2_PITCH = r.mx_width + r.mx_space
M2_SQUARE = snap_up(math.sqrt(r.mx_area))  # a via pad that meets Mn.d in both directions
TIE_HEIGHT = snap_up(r.activ_area / CONTACT_REGION)  # a lone tie meets Act.d


def _corner_clearance(space, gap):
    """Horizontal offset that keeps two corners `space` apart when they are `gap` apart vertically."""
    return math.sqrt(space ** 2 - gap ** 2) if gap < space else 0.0


@dataclass(frozen=True)
class Plan:
    """Coordinates of the upper (X) half; the lower (Y) half is its mirror about y = 0."""

    # rows
    pitch: float  # row B, also where the Metal2 pins sit
    row_b: float  # X's pull-down and pull-up (gate XB), XB's access device (WLX)
    wl_pad: float  # contact of XB's access gate, below row B and a poly space from its mirror
    mid: float  # storage node contacts
    row_a: float  # X's access device (WLX), XB's pull-up and pull-down (gate X)
    half: float  # half height; the edge contacts and the NWell tie sit on it
    wordline: float  # Metal3 WLX track, one Metal3 pitch inside the VSS rail
    search_row: float  # compare stack, counted from the shared match-line contact
    data_row: float
    width: float  # the substrate tie sits on the right edge
    # columns
    l_right: float
    l_contact: float
    vss_track: float
    nwell_left: float
    p1: float  # pull-up of X, VDD track above it, NWell tie on the edge row
    ntap_width: float
    x_pad: float  # X's gate contact on row A
    xb_pad: float  # XB's gate contact on row B
    p2: float  # pull-up of XB, VDD on the edge row
    nwell_right: float
    wl_jumper: float
    r_left: float
    r_contact: float
    data_jog: float  # storage node poly down to the data gate, between R and C
    slb_track: float  # SLB's gate contact and track, left of C
    c_left: float
    c_centre: float
    sl_track: float  # SL's gate contact and track, right of C
    # widths
    l_wide: float
    p_wide: float
    r_wide: float
    c_wide: float


def plan_cell(sizes):
    s, c = sizes.storage, sizes.compare
    gate = s.pull_down_l
    half_gate = gate / 2
    half_cont = r.cont_size / 2
    half_pad = POLY_PAD / 2
    cr = CONTACT_REGION / 2

    # ROWS
    # A gate one contacted pitch from a contact row; a device narrower than its
    # contact region needs the step one Gat.d clear of the poly.
    gate_row = half_cont + r.cont_gate_space + half_gate
    if min(s.pull_down_w, s.access_w, s.pull_up_w) < CONTACT_REGION:
        gate_row = max(gate_row, cr + r.poly_activ_space + half_gate)
    row_b = gate_row
    wl_pad = (POLY_PAD + r.poly_space) / 2
    # XB's wire on the mid row passes over the wordline jumper's via pad
    mid = max(row_b + gate_row, wl_pad + VIA_PAD_SHORT / 2 + r.m1_space + r.m1_width / 2)
    row_a = mid + gate_row
    # the NWell tie on the edge row keeps clear of the pull-up's pSD
    half = max(row_a + gate_row,
               mid + cr + r.psd_enclose_pactiv_nwell + r.psd_space_nactiv_nwell + cr,
               mid + cr + r.psd_enclose_pactiv_nwell + r.psd_space_ncont + half_cont)
    wordline = half - M2_PITCH

    l_wide = max(s.pull_down_w, s.access_w, CONTACT_REGION)
    p_wide = max(s.pull_up_w, CONTACT_REGION)
    r_wide = max(s.pull_down_w, s.access_w, CONTACT_REGION)
    c_wide = max(c.search_w, c.data_w, CONTACT_REGION)

    # LEFT EDGE
    # X's wordline contact sits on the edge, shared with the mirrored neighbour. L's
    # full-width part ends on the mid row just below it, its access part runs beside it.
    below = row_a - half_cont - (mid + cr)
    l_right = max(half_cont + r.poly_cont_activ_space + max(s.access_w, CONTACT_REGION),
                  half_cont + _corner_clearance(r.poly_cont_activ_space, below) + l_wide,
                  half_pad + _corner_clearance(r.poly_activ_space, row_a - half_pad - (mid + cr)) + l_wide,
                  # XB's endcap faces the mirrored neighbour's
                  l_wide + r.poly_endcap + r.poly_space / 2)
    l_contact = l_right - cr
    vss_track = l_contact + M2_PITCH

    # PULL-UPS
    nwell_left = l_right + r.nwell_space_nactiv
    ntap_width = TIE_HEIGHT
    p1 = max(nwell_left + r.nwell_enclose_pactiv + p_wide / 2,
             nwell_left + r.nwell_enclose_ntie + ntap_width / 2,
             vss_track + M2_PITCH)
    # X's contact on row A clears P1, and the NWell tie on the edge row above it
    above = (half - cr) - (row_a + half_cont)
    x_pad = max(p1 + p_wide / 2 + r.poly_cont_activ_space + half_cont,
                p1 + ntap_width / 2 + r.poly_activ_space + half_pad,
                p1 + ntap_width / 2 + _corner_clearance(r.poly_cont_activ_space, above) + half_cont)
    # the two storage wires on the mid row end a Metal1 space apart
    xb_pad = x_pad + r.m1_width + r.m1_space
    psd_half = max(s.pull_up_w / 2 + r.psd_enclose_pgate, p_wide / 2 + r.psd_enclose_pactiv_nwell)
    p2 = max(xb_pad + half_cont + r.poly_cont_activ_space + p_wide / 2,
             p1 + 2 * psd_half + r.psd_space)
    nwell_right = p2 + p_wide / 2 + r.nwell_enclose_pactiv
    wl_jumper = p2 + p_wide / 2 + r.poly_cont_activ_space + half_cont

    # R
    r_left = max(nwell_right + r.nwell_space_nactiv,
                 wl_jumper + half_cont + r.poly_cont_activ_space,
                 # the jumper's Metal2 pad and the BLB track
                 wl_jumper + VIA_PAD_LONG / 2 + r.mx_space + r.mx_width / 2 - cr)
    r_contact = r_left + cr

    # COMPARE STACK
    # The search gates sit next to the match-line contact, so the match line carries
    # little diffusion; a narrow device needs its contact region one Gat.d further off.
    search_row = half_cont + r.cont_gate_space + half_gate
    if c.search_w < CONTACT_REGION:
        search_row = max(search_row, cr + r.poly_activ_space + half_gate)
    # unequal widths step inside the inner node, a full extension from the wider gate
    inner = r.poly_space if c.search_w == c.data_w else r.activ_extension + r.poly_activ_space
    data_row = max(search_row + gate + inner,
                   # data endcap right of C clears the SL contact's poly pad
                   search_row + half_pad + r.poly_space + half_gate,
                   # the jog above the data gate clears the endcap of R's access gate
                   row_b + gate + r.poly_space)

    # SLB's contact faces the endcap of R's access gate on nearly the same row
    access_end = r_left + s.access_w + r.poly_endcap
    data_jog = r_left + r_wide + r.poly_activ_space + half_gate
    slb_track = max(access_end + r.poly_space + half_pad, r_contact + M2_PITCH)
    c_left = max(r_left + r_wide + r.activ_space,
                 slb_track + half_cont + r.poly_cont_activ_space,
                 data_jog + half_gate + r.poly_activ_space,
                 # match-line and VSS via pads on C keep a Metal2 space from the SLB track
                 slb_track + M2_PITCH - c_wide / 2)
    c_centre = c_left + c_wide / 2
    sl_track = max(c_left + c_wide + r.poly_cont_activ_space + half_cont,
                   c_centre + VIA_PAD_SHORT / 2 + r.m1_space + r.m1_width / 2,
                   c_centre + M2_PITCH)

    # RIGHT EDGE
    # The substrate tie sits between the SL tracks of neighbouring columns, which
    # keeps them apart; it clears the SL contact, C's gates and their endcaps.
    width = max(sl_track + half_pad + r.poly_activ_space + cr,
                sl_track + half_cont + r.poly_cont_activ_space + cr,
                sl_track + VIA_PAD_SHORT / 2 + r.m1_space + r.m1_width / 2,
                c_left + c_wide + r.psd_space_ngate + cr + r.psd_enclose_pactiv_pwell,
                c_left + c_wide + r.poly_endcap + r.poly_activ_space + cr)

    values = dict(pitch=row_b, row_b=row_b, wl_pad=wl_pad, mid=mid, row_a=row_a, half=half,
                  wordline=wordline, search_row=search_row, data_row=data_row, width=width,
                  l_right=l_right, l_contact=l_contact, vss_track=vss_track, nwell_left=nwell_left,
                  p1=p1, ntap_width=ntap_width, x_pad=x_pad, xb_pad=xb_pad, p2=p2,
                  nwell_right=nwell_right, wl_jumper=wl_jumper, r_left=r_left, r_contact=r_contact,
                  data_jog=data_jog, slb_track=slb_track, c_left=c_left, c_centre=c_centre,
                  sl_track=sl_track, l_wide=l_wide, p_wide=p_wide, r_wide=r_wide, c_wide=c_wide)
    # every position is a lower bound, so it rounds up onto the grid
    return Plan(**{key: snap_up(value) for key, value in values.items()})


class CellDrawing:
    """Draws one cell; every step below draws the upper half and its mirror."""

    def __init__(self, name, sizes, plan, dummy=False):
        self.canvas = Canvas(name)
        self.s, self.c = sizes.storage, sizes.compare
        self.p = plan
        self.dummy = dummy
        self.length = self.s.pull_down_l  # one gate length, which the sizes file keeps

    # helpers taking upper-half coordinates and a side (+1 upper, -1 lower)
    def rect(self, layer, x0, y0, x1, y1, side):
        self.canvas.rect(layer, x0, side * y0, x1, side * y1)

    def strip(self, edge, align, pieces, side):
        """Diffusion strip as (y0, y1, width) pieces aligned on one edge."""
        for y0, y1, width in pieces:
            if align == "right":
                x0, x1 = edge - width, edge
            elif align == "left":
                x0, x1 = edge, edge + width
            else:
                x0, x1 = edge - width / 2, edge + width / 2
            self.rect(r.ACTIV, x0, y0, x1, y1, side)

    def gate_line(self, x0, x1, y, side):
        half = self.length / 2
        self.rect(r.GATPOLY, x0, y - half, x1, y + half, side)

    def poly_contact(self, x, y, side, horizontal=True):
        self.canvas.poly_cont(x, side * y, horizontal)

    def contact(self, x, y, side, horizontal=True):
        self.canvas.cont(x, side * y, horizontal)

    def via1(self, x, y, side, **options):
        self.canvas.via1(x, side * y, **options)

    def m1(self, x0, y0, x1, y1, side, width=r.m1_width):
        half = width / 2
        self.rect(r.METAL1, min(x0, x1) - half, min(y0, y1) - half,
                  max(x0, x1) + half, max(y0, y1) + half, side)

    # STEPS
    def draw(self):
        for side in (1, -1):
            if not self.dummy:
                self.place_storage(side)
                self.connect_storage_poly(side)
                self.route_storage(side)
            self.place_compare(side)
            self.connect_compare_poly(side)
            self.route_vss_edge(side)
        if not self.dummy:
            self.place_wells()
        self.place_substrate_tie()
        self.route_tracks()
        self.add_pins()
        return self.canvas.cell

    def place_storage(self, side):
        p, s = self.p, self.s
        cr = CONTACT_REGION / 2
        # L: VSS, pull-down (row B), X, access (row A), BL on the edge
        self.strip(p.l_right, "right", [
            (0, p.mid + cr, p.l_wide),
            (p.mid, p.half, s.access_w),
            (p.half - cr, p.half + cr, max(CONTACT_REGION, s.access_w)),
        ], side)
        # P1: VDD at the centre row, pull-up on row B, X at mid
        self.strip(p.p1, "centre", [
            (0, cr, p.p_wide), (0, p.mid, s.pull_up_w), (p.mid - cr, p.mid + cr, p.p_wide),
        ], side)
        # P2: XB at mid, pull-up on row A, VDD on the edge
        self.strip(p.p2, "centre", [
            (p.mid - cr, p.mid + cr, p.p_wide), (p.mid, p.half, s.pull_up_w),
            (p.half - cr, p.half + cr, p.p_wide),
        ], side)
        # R: BLB, access (row B), XB, pull-down (row A), VSS on the edge
        self.strip(p.r_left, "left", [
            (0, cr, max(CONTACT_REGION, s.access_w)),
            (0, p.mid, s.access_w),
            (p.mid - cr, p.half + cr, p.r_wide),
        ], side)
        # NWell tie on the edge row above P1, shared with the word beside
        self.rect(r.ACTIV, p.p1 - p.ntap_width / 2, p.half - cr, p.p1 + p.ntap_width / 2, p.half + cr, side)

        for y in (0, p.mid, p.half):
            self.contact(p.l_contact, y, side)
            self.contact(p.r_contact, y, side, horizontal=y != 0)
        self.contact(p.p1, 0, side, horizontal=False)
        self.contact(p.p1, p.mid, side)
        self.contact(p.p1, p.half, side, horizontal=False)
        self.contact(p.p2, p.mid, side)
        self.contact(p.p2, p.half, side, horizontal=False)

    def connect_storage_poly(self, side):
        p, s = self.p, self.s
        half = self.length / 2
        # X's wordline, contacted on the left edge
        self.gate_line(0, p.l_right + r.poly_endcap, p.row_a, side)
        self.poly_contact(0, p.row_a, side, horizontal=False)
        # XB: L's pull-down and P1's pull-up on row B, contacted right of P1
        self.gate_line(p.l_right - s.pull_down_w - r.poly_endcap, p.xb_pad, p.row_b, side)
        self.poly_contact(p.xb_pad, p.row_b, side, horizontal=False)
        # X: contacted right of P1 on row A, over P2 and R, on to the compare jog
        self.poly_contact(p.x_pad, p.row_a, side, horizontal=False)
        self.gate_line(p.x_pad, p.data_jog + half, p.row_a, side)
        # XB's wordline, contacted left of R under row B
        self.gate_line(p.wl_jumper, p.r_left + s.access_w + r.poly_endcap, p.row_b, side)
        self.poly_contact(p.wl_jumper, p.wl_pad, side)

    def route_storage(self, side):
        p = self.p
        # X: L and P1 on the mid row, up to its contact on row A
        self.m1(p.l_contact, p.mid, p.x_pad, p.mid, side)
        self.m1(p.x_pad, p.mid, p.x_pad, p.row_a, side)
        # XB: R and P2 on the mid row, down to its contact on row B
        self.m1(p.xb_pad, p.mid, p.r_contact, p.mid, side)
        self.m1(p.xb_pad, p.mid, p.xb_pad, p.row_b, side)
        # VSS from L's source to its track
        self.m1(p.l_contact, 0, p.vss_track, 0, side)

    def route_vss_edge(self, side):
        """VSS on the edge row from R (or the dummy's data tie) over C to the tie's spine."""
        p = self.p
        self.m1(p.r_contact, p.half, p.width, p.half, side)

    def place_compare(self, side):
        p, c = self.p, self.c
        cr = CONTACT_REGION / 2
        # the width steps next to the narrower gate, so the wider gate keeps Act.c
        if c.data_w > c.search_w:
            split = p.search_row + c.search_l / 2 + r.poly_activ_space
        elif c.search_w > c.data_w:
            split = p.data_row - c.data_l / 2 - r.poly_activ_space
        else:
            split = (p.search_row + p.data_row) / 2
        self.strip(p.c_centre, "centre", [
            (0, cr, max(CONTACT_REGION, c.search_w)),
            (0, split, c.search_w),
            (split, p.half, c.data_w),
            (p.half - cr, p.half + cr, max(CONTACT_REGION, c.data_w)),
        ], side)
        self.contact(p.c_centre, 0, side)
        self.contact(p.c_centre, p.half, side)

    def connect_compare_poly(self, side):
        p, c = self.p, self.c
        half = self.length / 2
        # search gates, SL's contacted right of C and SLB's left of it
        left, right = p.c_centre - c.search_w / 2 - r.poly_endcap, p.c_centre + c.search_w / 2 + r.poly_endcap
        if side > 0:
            self.gate_line(left, p.sl_track, p.search_row, side)
        else:
            self.gate_line(p.slb_track, right, p.search_row, side)
        self.poly_contact(p.sl_track if side > 0 else p.slb_track, p.search_row, side, horizontal=False)
        data_end = p.c_centre + c.data_w / 2 + r.poly_endcap
        if self.dummy:
            # storage-side gate tied to VSS through a contact left of C, under the BLB track
            tie = p.r_contact
            self.gate_line(tie, data_end, p.data_row, side)
            self.poly_contact(tie, p.data_row, side, horizontal=False)
            self.m1(tie, p.data_row, tie, p.half, side)
        else:
            # data gate, fed from the storage node's poly on row A through a jog left of C
            self.gate_line(p.data_jog - half, data_end, p.data_row, side)
            self.rect(r.GATPOLY, p.data_jog - half, p.data_row - half, p.data_jog + half, p.row_a + half, side)

    def place_wells(self):
        p, s = self.p, self.s
        cr = CONTACT_REGION / 2
        # P2's contact and the NWell tie reach past the edge, so the well does too
        top = max(p.half + cr + r.nwell_enclose_pactiv, p.half + cr + r.nwell_enclose_ntie)
        self.canvas.rect(r.NWELL, p.nwell_left, -top, p.nwell_right, top)
        psd_half = max(s.pull_up_w / 2 + r.psd_enclose_pgate, p.p_wide / 2 + r.psd_enclose_pactiv_nwell)
        p1_top = max(p.mid + cr + r.psd_enclose_pactiv_nwell, p.row_b + self.length / 2 + r.psd_enclose_pgate)
        self.canvas.rect(r.PSD, p.p1 - psd_half, -p1_top, p.p1 + psd_half, p1_top)
        p2_bottom = min(p.mid - cr - r.psd_enclose_pactiv_nwell, p.row_a - self.length / 2 - r.psd_enclose_pgate)
        p2_top = p.half + cr + r.psd_enclose_pactiv_nwell
        for side in (1, -1):
            self.rect(r.PSD, p.p2 - psd_half, p2_bottom, p.p2 + psd_half, p2_top, side)

    def place_substrate_tie(self):
        # p+ tie centred on the right edge, shared with the mirrored neighbour, and its VSS spine
        p, cv = self.p, self.canvas
        cr = CONTACT_REGION / 2
        cv.rect(r.ACTIV, p.width - cr, -TIE_HEIGHT / 2, p.width + cr, TIE_HEIGHT / 2)
        psd_width = 2 * (cr + r.psd_enclose_pactiv_pwell)
        psd_height = max(TIE_HEIGHT + 2 * r.psd_enclose_pactiv_pwell, snap_up(r.psd_area / psd_width))
        cv.box(r.PSD, p.width, 0, psd_width, psd_height)
        cv.cont(p.width, 0, m1_horizontal=False)
        cv.rect(r.METAL1, p.width - r.m1_width / 2, -p.half - r.m1_width / 2,
                p.width + r.m1_width / 2, p.half + r.m1_width / 2)

    def route_tracks(self):
        p = self.p
        cv = self.canvas
        end = p.half + r.via_size / 2 + r.mx_endcap_via
        vertical = {"VSS": p.vss_track, "SL": p.sl_track, "SLB": p.slb_track, "VDD": p.p1}
        if not self.dummy:
            vertical.update(BL=p.l_contact, BLB=p.r_contact)
        self.tracks = {name: snap(x) for name, x in vertical.items()}
        for x in self.tracks.values():
            cv.rect(r.METAL2, x - r.mx_width / 2, -end, x + r.mx_width / 2, end)
        if self.dummy:
            self.draw_dummy_loads()

        # vias onto the Metal2 tracks
        cv.via1(p.vss_track, 0, m2_pad=False, lone=False)
        # search-line pads grow away from the centre row, clear of the match-line via pad
        for x, side in ((p.sl_track, 1), (p.slb_track, -1)):
            cv.via1(x, side * p.search_row, m1_horizontal=False, m2_pad=False, lone=False)
            inner = p.search_row - VIA_PAD_LONG / 2
            self.rect(r.METAL1, x - VIA_PAD_SHORT / 2, inner, x + VIA_PAD_SHORT / 2, inner + VIA_PAD_LONE, side)
        if not self.dummy:
            for side in (1, -1):
                self.via1(p.l_contact, p.half, side, m2_pad=False)
                self.via1(p.p1, p.half, side, m1_horizontal=False, m2_pad=False)
                self.via1(p.p2, p.half, side, m1_horizontal=False, m2_pad=False)
                # P2's VDD joins the VDD track on a Metal2 bar along the edge, which the word beside shares
                reach = r.via_size / 2 + r.mx_endcap_via
                self.rect(r.METAL2, p.p1 - r.mx_width / 2, p.half - r.mx_width / 2, p.p2 + reach,
                          p.half + r.mx_width / 2, side)
            cv.via1(p.p1, 0, m1_horizontal=False, m2_pad=False)
            # upright, clear of the wordline jumper's pad beside it
            cv.via1(p.r_contact, 0, m1_horizontal=False, m2_pad=False)

        # Metal3: wordlines, match line and VSS on the edges
        wl = p.wordline
        half3 = r.mx_width / 2
        left = -(r.via_size / 2 + r.mx_endcap_via)
        for y in (wl, -wl, 0, p.half, -p.half):
            cv.rect(r.METAL3, left, y - half3, p.width, y + half3)
        self.rows = {"WLX": wl, "WLY": -wl, "ML": 0.0} if not self.dummy else {"ML": 0.0}
        for y in (p.half, -p.half):
            cv.via2(p.vss_track, y, m2_pad=False, m3_pad=False)

        # stacks from Metal1 to Metal3
        if not self.dummy:
            self.wordline_stacks()
        cv.via1(p.c_centre, 0, m1_horizontal=False)
        cv.via2(p.c_centre, 0, m2_pad=False, m3_pad=False)
        # The edge stacks' Metal2 is centred on the edge and shared with the word beside,
        # which halves the VSS beside the search-line tracks.
        for side in (1, -1):
            cv.via1(p.c_centre, side * p.half, m2_pad=True, lone=False)
            cv.via2(p.c_centre, side * p.half, m2_pad=False, m3_pad=False)

    def wordline_stacks(self):
        """Jumpers onto the wordlines on Metal2 bars, so the wordline keeps away from the match line."""
        p, cv = self.p, self.canvas
        reach = r.via_size / 2 + r.mx_endcap_via
        bar = snap_up(r.mx_area / r.mx_width)
        for side in (1, -1):
            # left edge: the bar runs from the contact on row A down past the wordline
            cv.via1(0, side * p.row_a, m1_horizontal=False, m2_pad=False, lone=False)
            top = p.row_a + reach
            self.rect(r.METAL2, -r.mx_width / 2, top - max(bar, top - p.wordline + reach), r.mx_width / 2, top, side)
            # the contact's own pad is short, so Metal1 grows down along the bar
            self.rect(r.METAL1, -VIA_PAD_SHORT / 2, top - VIA_PAD_LONE, VIA_PAD_SHORT / 2, top, side)
            cv.via2(0, side * p.wordline, m2_pad=False, m3_pad=False)
            # beside R: up from the contact under row B on flat pads at both ends
            x = p.wl_jumper
            cv.via1(x, side * p.wl_pad, m2_pad=False)
            cv.via2(x, side * p.wordline, m2_pad=False, m3_pad=False)
            for y in (p.wl_pad, p.wordline):
                self.rect(r.METAL2, x - reach, y - r.mx_width / 2, x + reach, y + r.mx_width / 2, side)
            self.rect(r.METAL2, x - r.mx_width / 2, p.wl_pad, x + r.mx_width / 2, p.wordline, side)

    def draw_dummy_loads(self):
        """Bitline tracks and wordline stacks of a word, all on VSS, so the dummy line sees a word's wiring."""
        p, cv = self.p, self.canvas
        # the bitline tracks stop a Metal2 space short of the neighbouring word's
        end = p.half - r.via_size / 2 - r.mx_endcap_via - r.mx_space
        for x in (p.l_contact, p.r_contact):
            cv.rect(r.METAL2, x - r.mx_width / 2, -end, x + r.mx_width / 2, end)
        for y in (p.wordline, -p.wordline):
            cv.via2(p.vss_track, y, m2_pad=False, m3_pad=False)
        self.wordline_stacks()
        # BL onto a VSS wire to its track, BLB onto the data gate's tie
        reach = r.via_size / 2 + r.mx_endcap_via
        cv.via1(p.l_contact, 0, m2_pad=False, lone=False)
        cv.rect(r.METAL1, p.l_contact - VIA_PAD_LONG / 2, -VIA_PAD_SHORT / 2, p.vss_track + VIA_PAD_LONG / 2,
                VIA_PAD_SHORT / 2)
        for side in (1, -1):
            cv.via1(p.r_contact, side * (end - reach), m1_horizontal=False, m2_pad=False, lone=False)

    def add_pins(self):
        p = self.p
        cv = self.canvas
        size = r.via_size
        for name, x in self.tracks.items():
            y = 0 if name in ("SL", "SLB") else p.pitch
            cv.pin(r.METAL2, name, x - r.mx_width / 2, y - size / 2, x + r.mx_width / 2, y + size / 2)
        for name, y in self.rows.items():
            x = p.width / 2 if name != "ML" else p.width / 4
            cv.pin(r.METAL3, name, x - size / 2, y - r.mx_width / 2, x + size / 2, y + r.mx_width / 2)


def draw_cell(sizes, name="tcam_cell", dummy=False):
    plan = plan_cell(sizes)
    return CellDrawing(name, sizes, plan, dummy).draw(), plan
