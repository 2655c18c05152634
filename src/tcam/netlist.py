"""SPICE subcircuits from instance lists."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    model: str  # kit.NMOS or kit.PMOS
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple  # in the order of the cell's ports


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def device_line(device):
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{device.model} w={_um(device.w)} l={_um(device.l)} ng=1")


def subckt(name, ports, devices=(), instances=()):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device_line(device) for device in devices]
    lines += [f"X{inst.name} {' '.join(inst.nets)} {inst.cell}" for inst in instances]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def netlist_file(title, subckts):
    return f"* {title}\n" + "\n".join(subckts) + ".end\n"
