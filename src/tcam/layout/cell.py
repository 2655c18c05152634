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


@dataclass(frozen=True)
class Plan:
    """Coordinates of the upper (X) half; the lower (Y) half is its mirror about y = 0."""

    pitch: float  # contact row to gate row
    row_b: float  # pull-down, pull-up and access gates next to the centre row
    mid: float  # storage node contacts
    row_a: float  # access and pull-down gates next to the cell edge
    half: float  # half height; the edge contacts sit on it
    wordline: float  # Metal3 WLX track, one Metal3 pitch inside the VSS rail and far from ML
    jumper_via: float  # Via1 of the right wordline jumper, below the XB wire on row A
    # compare stack, counted from the shared match-line contact on the centre row
    search_row: float
    data_row: float
    width: float
    # columns
    l_right: float
    l_contact: float
    vss_track: float
    p1: float
    xb_jog: float
    x_pad: float
    ntap_left: float
    ntap_right: float
    xb_pad: float
    p2: float
    x_jog: float
    wl_jumper: float
    nwell_left: float
    nwell_right: float
    r_left: float
    r_contact: float
    data_jog: float  # storage node poly down to the data gate, between R and C
    c_left: float
    c_centre: float
    sl_track: float  # SL's gate contact and track, right of C
    slb_track: float  # SLB's gate contact and track, left of C, so C's stacks lie between the two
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

    # A poly contact on a gate row stays clear of a strip ending one row below.
    pitch = half_cont + r.activ_enclose_cont + r.poly_cont_activ_space + half_cont
    pitch = max(pitch, half_cont + r.cont_gate_space + half_gate,
                r.cont_size + r.m1_space, half_cont + r.m1_space + VIA_PAD_SHORT / 2,
                # compare gates of unequal widths: a width step and a full extension between them
                gate + (r.poly_space + r.poly_activ_space + r.activ_extension) / 2)
    row_b, mid, row_a, half = pitch, 2 * pitch, 3 * pitch, 4 * pitch
    # on the grid, since row_a and every term below are
    jumper_via = row_a - r.m1_width / 2 - r.m1_space - VIA_PAD_LONG / 2
    wordline = half - r.mx_width - r.mx_space

    l_wide = max(s.pull_down_w, s.access_w, CONTACT_REGION)
    p_wide = max(s.pull_up_w, CONTACT_REGION)
    r_wide = max(s.pull_down_w, s.access_w, CONTACT_REGION)
    c_wide = max(c.search_w, c.data_w, CONTACT_REGION)

    # left edge: substrate tie and wordline contact, both centred on x = 0
    ptap_psd = CONTACT_REGION / 2 + r.psd_enclose_pactiv_pwell
    l_right = max(ptap_psd + r.psd_space_ngate + s.pull_down_w,
                  ptap_psd + r.psd_space_nactiv + l_wide,
                  half_cont + r.poly_cont_activ_space + l_wide)
    l_contact = l_right - CONTACT_REGION / 2
    vss_track = l_contact + M2_PITCH

    nwell_left = l_right + r.nwell_space_nactiv
    p1 = nwell_left + r.nwell_enclose_pactiv + p_wide / 2
    psd_half = max(s.pull_up_w / 2 + r.psd_enclose_pgate, p_wide / 2 + r.psd_enclose_pactiv_nwell)

    # cross-couple between the pull-ups: XB jogs up to row A, X is contacted on row B
    xb_jog = p1 + p_wide / 2 + r.poly_activ_space + half_gate
    x_pad = xb_jog + half_gate + r.poly_space + half_pad
    xb_pad = x_pad + r.m1_width + r.m1_space

    # NWell tie between the two pull-up strips at the centre row
    ntap_width = snap_up(r.activ_area / CONTACT_REGION)
    ntap_left = p1 + psd_half + r.psd_space_nactiv_nwell
    ntap_cont = max(ntap_left + ntap_width / 2, p1 + psd_half + r.psd_space_ncont + half_cont)
    ntap_right = max(ntap_left + ntap_width, ntap_cont + half_cont + r.activ_enclose_cont)
    p2 = max(ntap_right + r.psd_space_nactiv_nwell + psd_half,
             x_pad + half_cont + r.poly_cont_activ_space + p_wide / 2, xb_pad,
             p1 + p_wide + r.activ_space)
    nwell_right = p2 + p_wide / 2 + r.nwell_enclose_pactiv

    x_jog = max(p2 + p_wide / 2 + r.poly_activ_space + half_gate,
                xb_pad + half_pad + r.poly_space + half_gate)
    wl_jumper = x_jog + half_gate + r.poly_space + half_pad

    # R clears the NWell, the jumper's contact, its via pad (Metal1) and its pad (Metal2)
    r_left = max(nwell_right + r.nwell_space_nactiv,
                 wl_jumper + half_cont + r.poly_cont_activ_space,
                 wl_jumper + VIA_PAD_SHORT / 2 + r.m1_space + r.m1_width / 2 - CONTACT_REGION / 2,
                 wl_jumper + M2_PITCH - CONTACT_REGION / 2)
    r_contact = r_left + CONTACT_REGION / 2

    # COMPARE STACK
    # The search gates sit next to the match-line contact, so the match line carries
    # little diffusion; a narrow device needs its contact region one Gat.d further off.
    search_row = half_cont + r.cont_gate_space + half_gate
    if c.search_w < CONTACT_REGION:
        search_row = max(search_row, CONTACT_REGION / 2 + r.poly_activ_space + half_gate)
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
    width = max(sl_track + half_pad + r.poly_space / 2,
                sl_track + r.mx_width / 2 + r.mx_space / 2,
                sl_track + VIA_PAD_SHORT / 2 + r.m1_space / 2,
                sl_track + r.via_size / 2 + (r.via_space + r.cut_merge_margin) / 2,
                c_left + c_wide + r.poly_endcap + r.poly_space / 2)

    values = dict(pitch=pitch, row_b=row_b, mid=mid, row_a=row_a, half=half, wordline=wordline,
                  jumper_via=jumper_via,
                  search_row=search_row, data_row=data_row, data_jog=data_jog,
                  width=width, l_right=l_right, l_contact=l_contact, vss_track=vss_track, p1=p1,
                  xb_jog=xb_jog, x_pad=x_pad, ntap_left=ntap_left, ntap_right=ntap_right,
                  xb_pad=xb_pad, p2=p2, x_jog=x_jog, wl_jumper=wl_jumper, nwell_left=nwell_left,
                  nwell_right=nwell_right, r_left=r_left, r_contact=r_contact, c_left=c_left,
                  c_centre=c_centre, sl_track=sl_track, slb_track=slb_track, l_wide=l_wide,
                  p_wide=p_wide, r_wide=r_wide, c_wide=c_wide)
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
        if not self.dummy:
            self.place_wells()
        self.place_substrate_tie()
        self.route_tracks()
        self.add_pins()
        return self.canvas.cell

    def place_storage(self, side):
        p, s = self.p, self.s
        cr = CONTACT_REGION / 2
        # L: BL, access (row A), X, pull-down (row B), VSS
        self.strip(p.l_right, "right", [
            (0, p.mid + cr, p.l_wide),
            (p.mid, p.half, s.access_w),
            (p.half - cr, p.half + cr, max(CONTACT_REGION, s.access_w)),
        ], side)
        # P1 and P2: VDD at the centre row, pull-up on row B, storage node at mid
        for x in (p.p1, p.p2):
            self.strip(x, "centre", [
                (0, cr, p.p_wide), (0, p.mid, s.pull_up_w), (p.mid - cr, p.mid + cr, p.p_wide),
            ], side)
        # R: BLB, access (row B), XB, pull-down (row A), VSS
        self.strip(p.r_left, "left", [
            (0, cr, max(CONTACT_REGION, s.access_w)),
            (0, p.mid, s.access_w),
            (p.mid - cr, p.half + cr, p.r_wide),
        ], side)
        # NWell tie between the pull-ups
        self.rect(r.ACTIV, p.ntap_left, 0, p.ntap_right, cr, side)

        for y in (0, p.mid, p.half):
            self.contact(p.l_contact, y, side)
            # R's storage contact stays narrow beside the wordline jumper
            self.contact(p.r_contact, y, side, horizontal=y != p.mid)
        for x in (p.p1, p.p2):
            self.contact(x, 0, side)
            self.contact(x, p.mid, side)
        self.contact((p.ntap_left + p.ntap_right) / 2, 0, side)

    def connect_storage_poly(self, side):
        p, s = self.p, self.s
        half = self.length / 2
        # wordline of the left access device, contacted on the cell edge
        self.gate_line(0, p.l_right + r.poly_endcap, p.row_a, side)
        self.poly_contact(0, p.row_a, side)
        # XB: left pull-down and pull-up on row B, up to row A, contact over P2
        self.gate_line(p.l_right - s.pull_down_w - r.poly_endcap, p.xb_jog + half, p.row_b, side)
        self.rect(r.GATPOLY, p.xb_jog - half, p.row_b - half, p.xb_jog + half, p.row_a + half, side)
        self.gate_line(p.xb_jog - half, p.xb_pad, p.row_a, side)
        self.poly_contact(p.xb_pad, p.row_a, side)
        # X: contact on row B, right pull-up, up to row A, right pull-down and compare
        self.poly_contact(p.x_pad, p.row_b, side)
        self.gate_line(p.x_pad, p.x_jog + half, p.row_b, side)
        self.rect(r.GATPOLY, p.x_jog - half, p.row_b - half, p.x_jog + half, p.row_a + half, side)
        self.gate_line(p.x_jog - half, p.data_jog + half, p.row_a, side)
        # wordline of the right access device, contacted left of R
        self.gate_line(p.wl_jumper, p.r_left + s.access_w + r.poly_endcap, p.row_b, side)
        self.poly_contact(p.wl_jumper, p.row_b, side)

    def route_storage(self, side):
        p = self.p
        # X: left storage contact, left pull-up drain, down to its gate contact
        self.m1(p.l_contact, p.mid, p.x_pad, p.mid, side)
        self.m1(p.x_pad, p.row_b, p.x_pad, p.mid, side)
        # XB: right pull-up drain, up to its gate contact, over to R and down
        self.m1(p.p2, p.mid, p.xb_pad, p.mid, side)
        self.m1(p.xb_pad, p.mid, p.xb_pad, p.row_a, side)
        self.m1(p.xb_pad, p.row_a, p.r_contact, p.row_a, side)
        self.m1(p.r_contact, p.row_a, p.r_contact, p.mid, side)
        # VDD along the centre row
        self.m1(p.p1, 0, p.p2, 0, side)
        # VSS: tie, left pull-down source, track via
        self.m1(0, 0, p.vss_track, 0, side)
        # VSS at the edge from R to the compare column
        self.m1(p.r_contact, p.half, p.c_centre, p.half, side)
        # wordline jumpers
        # as wide as the via pad, so no notch opens beside the contact pad
        self.m1(0, p.row_a, 0, p.wordline, side, VIA_PAD_SHORT)
        self.m1(p.wl_jumper, p.row_b, p.wl_jumper, p.jumper_via, side, VIA_PAD_SHORT)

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
            self.m1(tie, p.half, p.c_centre, p.half, side)
        else:
            # data gate, fed from the storage node's poly on row A through a jog left of C
            self.gate_line(p.data_jog - half, data_end, p.data_row, side)
            self.rect(r.GATPOLY, p.data_jog - half, p.data_row - half, p.data_jog + half, p.row_a + half, side)

    def place_wells(self):
        p, s = self.p, self.s
        self.canvas.rect(r.NWELL, p.nwell_left, -p.half, p.nwell_right, p.half)
        top = p.mid + CONTACT_REGION / 2 + r.psd_enclose_pactiv_nwell
        top = max(top, p.row_b + s.pull_up_l / 2 + r.psd_enclose_pgate)
        psd_half = max(s.pull_up_w / 2 + r.psd_enclose_pgate, p.p_wide / 2 + r.psd_enclose_pactiv_nwell)
        for x in (p.p1, p.p2):
            self.canvas.rect(r.PSD, x - psd_half, -top, x + psd_half, top)

    def place_substrate_tie(self):
        # p+ tie centred on the left edge, shared with the mirrored neighbour
        half_width = CONTACT_REGION / 2
        height = max(CONTACT_REGION, snap_up(r.activ_area / CONTACT_REGION))
        self.canvas.rect(r.ACTIV, -half_width, -height / 2, half_width, height / 2)
        psd_width = 2 * (half_width + r.psd_enclose_pactiv_pwell)
        psd_height = max(height + 2 * r.psd_enclose_pactiv_pwell, snap_up(r.psd_area / psd_width))
        self.canvas.rect(r.PSD, -psd_width / 2, -psd_height / 2, psd_width / 2, psd_height / 2)
        self.canvas.cont(0, 0)
        if self.dummy:
            self.canvas.rect(r.METAL1, -r.m1_width / 2, -r.m1_width / 2,
                             self.p.vss_track + r.m1_width / 2, r.m1_width / 2)

    def route_tracks(self):
        p = self.p
        cv = self.canvas
        end = p.half + r.via_size / 2 + r.mx_endcap_via
        vertical = {"VSS": p.vss_track, "SL": p.sl_track, "SLB": p.slb_track,
                    "VDD": (p.ntap_left + p.ntap_right) / 2}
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
            for y in (p.half, -p.half):
                cv.via1(p.l_contact, y, m2_pad=False)
            cv.via1(self.tracks["VDD"], 0, m2_pad=False)
            cv.via1(p.r_contact, 0, m2_pad=False)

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
            self.wordline_stacks(lone=False)
        cv.via1(p.c_centre, 0, m1_horizontal=False)
        cv.via2(p.c_centre, 0, m2_pad=False, m3_pad=False)
        # The edge stacks keep their Metal2 inside the cell.
        pad = snap_up(r.mx_area / r.mx_width)
        for side in (1, -1):
            cv.via1(p.c_centre, side * p.half, m2_pad=False, lone=False)
            cv.via2(p.c_centre, side * p.half, m2_pad=False, m3_pad=False)
            self.rect(r.METAL2, p.c_centre - r.mx_width / 2, end - pad, p.c_centre + r.mx_width / 2, end, side)

    def wordline_stacks(self, lone):
        """Jumper stacks onto the wordlines; the right one climbs on a Metal2 bar, so the
        wordline keeps away from the match line."""
        p, cv = self.p, self.canvas
        reach = r.via_size / 2 + r.mx_endcap_via
        bar = max(p.wordline - p.jumper_via + 2 * reach, snap_up(r.mx_area / r.mx_width))
        # a square Metal2 pad on the edge stack clears the same stack of the word above
        square = snap_up(math.sqrt(r.mx_area))
        for side in (1, -1):
            wl = side * p.wordline
            # the jumper from row A is short, so this pad carries Metal1's area itself
            cv.via1(0, wl, m1_horizontal=False, m2_pad=False)
            cv.via2(0, wl, m2_pad=False, m3_pad=False)
            cv.box(r.METAL2, 0, wl, square, square)
            cv.via1(p.wl_jumper, side * p.jumper_via, m1_horizontal=False, m2_pad=False, lone=lone)
            cv.via2(p.wl_jumper, wl, m2_pad=False, m3_pad=False)
            top = p.wordline + reach
            self.rect(r.METAL2, p.wl_jumper - r.mx_width / 2, top - bar, p.wl_jumper + r.mx_width / 2, top, side)

    def draw_dummy_loads(self):
        """Bitline tracks and wordline stacks of a word, all on VSS, so the dummy line sees a word's wiring."""
        p, cv = self.p, self.canvas
        # the bitline tracks stop a Metal2 space short of the neighbouring word's
        end = p.half - r.via_size / 2 - r.mx_endcap_via - r.mx_space
        for x in (p.l_contact, p.r_contact):
            cv.rect(r.METAL2, x - r.mx_width / 2, -end, x + r.mx_width / 2, end)
        for y in (p.wordline, -p.wordline):
            cv.via2(p.vss_track, y, m2_pad=False, m3_pad=False)
        self.wordline_stacks(lone=True)
        # BL onto the substrate tie's wire, BLB onto the data gate's tie
        cv.via1(p.l_contact, 0, m2_pad=False, lone=False)
        reach = r.via_size / 2 + r.mx_endcap_via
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
