"""Match-line comparator: StrongARM latch with pMOS inputs against V_ref, hold latch and output buffer."""

from tcam import kit
from tcam.netlist import Device, subckt

PORTS = ("ml", "vref", "strobeb", "match", "vdd", "vss")
KEYS = ("input_w", "input_l", "tail_w", "latch_n_w", "latch_p_w", "reset_w", "hold_n_w", "hold_p_w",
        "latch_buffer_n_w", "latch_buffer_p_w", "l")


def subckts(sizes):
    s = sizes.part("comparator", *KEYS)
    length = s["l"]

    def n(name, drain, gate, source, w):
        return Device(name, kit.NMOS, drain, gate, source, "vss", w, length)

    def p(name, drain, gate, source, w, l=length):
        return Device(name, kit.PMOS, drain, gate, source, "vdd", w, l)

    # STRONGARM LATCH
    # outa rises when ML is below V_ref (a mismatch), outb when it is above; both are held low in reset.
    found = [p("tail", "tail", "strobeb", "vdd", s["tail_w"]),
             p("input_ml", "da", "ml", "tail", s["input_w"], s["input_l"]),
             p("input_ref", "db", "vref", "tail", s["input_w"], s["input_l"]),
             p("latch_pa", "outa", "outb", "da", s["latch_p_w"]),
             p("latch_pb", "outb", "outa", "db", s["latch_p_w"]),
             n("latch_na", "outa", "outb", "vss", s["latch_n_w"]),
             n("latch_nb", "outb", "outa", "vss", s["latch_n_w"]),
             n("reset_oa", "outa", "strobeb", "vss", s["reset_w"]),
             n("reset_ob", "outb", "strobeb", "vss", s["reset_w"]),
             n("reset_da", "da", "strobeb", "vss", s["reset_w"]),
             n("reset_db", "db", "strobeb", "vss", s["reset_w"])]

    # HOLD LATCH
    # Two NOR gates: outa resets q and outb resets qb, and both hold while the latch is in reset.
    found += [n("hold_nq", "q", "outa", "vss", s["hold_n_w"]),
              n("hold_nqb", "q", "qb", "vss", s["hold_n_w"]),
              p("hold_pq1", "hq", "outa", "vdd", s["hold_p_w"]),
              p("hold_pq2", "q", "qb", "hq", s["hold_p_w"]),
              n("hold_nb", "qb", "outb", "vss", s["hold_n_w"]),
              n("hold_nbq", "qb", "q", "vss", s["hold_n_w"]),
              p("hold_pb1", "hqb", "outb", "vdd", s["hold_p_w"]),
              p("hold_pb2", "qb", "q", "hqb", s["hold_p_w"])]

    # OUTPUT BUFFER
    found += [n("buffer_n", "match", "qb", "vss", s["latch_buffer_n_w"]),
              p("buffer_p", "match", "qb", "vdd", s["latch_buffer_p_w"])]
    return [subckt("tcam_comparator", PORTS, found)]
