"""SG13G2 logic-rule values and layer numbers used by every generator."""

# Values in um (areas in um2) from the SG13G2 Layout Rules document, chapter 5
# "Physical Layer Design Rules" and section 7.2 "Latch-up Guidelines". No SRAM
# or DigiBnd marker is drawn, so the plain logic values apply throughout.

GRID = 0.005  # section 3.1, drawing grid

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# NWELL (section 5.1)
nwell_width = 0.62  # NW.a
nwell_space = 0.62  # NW.b
nwell_enclose_pactiv = 0.31  # NW.c
nwell_space_nactiv = 0.31  # NW.d
nwell_enclose_ntie = 0.24  # NW.e
nwell_space_ptie = 0.24  # NW.f

# ACTIV (section 5.5)
activ_width = 0.15  # Act.a
activ_space = 0.21  # Act.b
activ_extension = 0.23  # Act.c, source/drain beyond the gate
activ_area = 0.122  # Act.d

# GATPOLY (section 5.8)
gate_length = 0.13  # Gat.a1 and Gat.a2
poly_width = 0.13  # Gat.a
poly_space = 0.18  # Gat.b
poly_endcap = 0.18  # Gat.c
poly_activ_space = 0.07  # Gat.d
poly_area = 0.09  # Gat.e

# PSD (section 5.10)
psd_width = 0.31  # pSD.a
psd_space = 0.31  # pSD.b
psd_enclose_pactiv_nwell = 0.18  # pSD.c
psd_enclose_pactiv_pwell = 0.03  # pSD.c1
psd_space_nactiv = 0.18  # pSD.d
psd_space_nactiv_nwell = 0.03  # pSD.d1
psd_enclose_pgate = 0.30  # pSD.i
psd_space_ngate = 0.30  # pSD.j
psd_area = 0.25  # pSD.k

# CONT (section 5.14)
cont_size = 0.16  # Cnt.a
cont_space = 0.18  # Cnt.b
activ_enclose_cont = 0.07  # Cnt.c
poly_enclose_cont = 0.07  # Cnt.d
poly_cont_activ_space = 0.14  # Cnt.e
cont_gate_space = 0.11  # Cnt.f
psd_space_ncont = 0.09  # Cnt.g1
psd_enclose_pcont = 0.09  # Cnt.g2

# METAL1 (section 5.16)
m1_width = 0.16  # M1.a
m1_space = 0.18  # M1.b
m1_enclose_cont = 0.0  # M1.c
m1_endcap_cont = 0.05  # M1.c1
m1_area = 0.09  # M1.d
m1_wide_space = 0.22  # M1.e, a line over 0.3 um wide with over 1 um of run

# METAL2 TO METAL5 (section 5.17)
mx_width = 0.20  # Mn.a
mx_space = 0.21  # Mn.b
mx_enclose_via = 0.005  # Mn.c
mx_endcap_via = 0.05  # Mn.c1
mx_area = 0.144  # Mn.d
mx_wide_space = 0.24  # Mn.e, a line over 0.39 um wide with over 1 um of run

# VIA1 TO VIA4 (sections 5.19 and 5.20)
via_size = 0.19  # V1.a, Vn.a
via_space = 0.22  # V1.b, Vn.b
m1_enclose_via1 = 0.01  # V1.c
m1_endcap_via1 = 0.05  # V1.c1
# Vn.c and Vn.c1 on the lower metal equal Mn.c and Mn.c1 on the upper one.

# Magic reads cuts spaced at exactly Cnt.b or Vn.b as one contact array, which
# joins their metals, so cuts on different nets keep one grid step more.
cut_merge_margin = 0.005

# LATCH-UP (section 7.2.2)
latchup_tie_distance = 20.0  # LU.a and LU.b
