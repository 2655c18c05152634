"""Device lists of the ternary cell, shared by its schematic and layout."""

from tcam import kit
from tcam.netlist import Device

CELL_PORTS = ("BL", "BLB", "SL", "SLB", "WLX", "WLY", "ML", "VDD", "VSS")
DUMMY_PORTS = ("SL", "SLB", "ML", "VDD", "VSS")

# Each storage cell and its compare stack, as (store, complement, wordline, search line)
HALVES = (("X", "XB", "WLX", "SL"), ("Y", "YB", "WLY", "SLB"))


def storage_devices(sizes, store, complement, wordline):
    s = sizes.storage
    tag = store.lower()
    n, p = kit.NMOS, kit.PMOS
    return [
        Device(f"{tag}pg1", n, "BL", wordline, store, "VSS", s.access_w, s.access_l),
        Device(f"{tag}pd1", n, store, complement, "VSS", "VSS", s.pull_down_w, s.pull_down_l),
        Device(f"{tag}pu1", p, store, complement, "VDD", "VDD", s.pull_up_w, s.pull_up_l),
        Device(f"{tag}pu2", p, complement, store, "VDD", "VDD", s.pull_up_w, s.pull_up_l),
        Device(f"{tag}pd2", n, complement, store, "VSS", "VSS", s.pull_down_w, s.pull_down_l),
        Device(f"{tag}pg2", n, "BLB", wordline, complement, "VSS", s.access_w, s.access_l),
    ]


def compare_devices(sizes, store, search, dummy=False):
    c = sizes.compare
    tag = store.lower()
    inner = f"C{store}"
    gate = "VSS" if dummy else store
    return [
        Device(f"{tag}cs", kit.NMOS, "ML", search, inner, "VSS", c.search_w, c.search_l),
        Device(f"{tag}cd", kit.NMOS, inner, gate, "VSS", "VSS", c.data_w, c.data_l),
    ]


def cell_devices(sizes, dummy=False):
    devices = []
    for store, complement, wordline, search in HALVES:
        if not dummy:
            devices += storage_devices(sizes, store, complement, wordline)
        devices += compare_devices(sizes, store, search, dummy)
    return devices
