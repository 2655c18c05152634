"""Benches of the periphery circuits, each a deck in benches/periphery with its figures and prediction."""

from tcam.benches import bias, charge, clock, comparator, detector, driver, kick, pins

MODULES = (driver, charge, comparator, bias, kick, detector, clock, pins)
BENCHES = tuple(bench for module in MODULES for bench in module.BENCHES)
