"""Bias cell: a self-biased loop on a replica chain gives vbias, V_ref and the detector's reference."""

from tcam import kit, netlist, spec

PORTS = ("vbias", "vref", "vdet", "vdd", "vss")


def _mirror(name, drain, gate, bias):
    # two devices in series give a long mirror at the charge device's own length
    middle = f"{name}_middle"
    return [netlist.Device(f"{name}_upper", kit.PMOS, middle, gate, "vdd", "vdd", bias["mirror_w"], bias["mirror_l"]),
            netlist.Device(f"{name}_lower", kit.PMOS, drain, gate, middle, "vdd", bias["mirror_w"], bias["mirror_l"])]


def output_diode(bias, charge):
    """The vbias diode: `mirror_units` devices of the charge source's size in series.

    A series chain of n equal devices carries the current of one device n times as long,
    so the charge source conducts `mirror_units` times the loop's current at any charge size.
    """
    units = bias["mirror_units"]
    if units != int(units) or units < 1:
        raise spec.SizesError(f"[bias] mirror_units must be a whole number of 1 or more, got {units}")
    units = int(units)

    def node(index):
        return "vdd" if index == 0 else "vbias" if index == units else f"output_unit_node{index}"

    return [netlist.Device(f"output_unit{index}", kit.PMOS, node(index + 1), "vbias", node(index), "vdd",
                           charge["w"], charge["l"]) for index in range(units)]


def _chain(bias, top, prefix, taps=None):
    """Replica stacks in series from `top` to VSS, gates on VDD; `taps` names nodes by stacks below them."""
    stacks = int(bias["loop_stacks"])
    taps = taps or {}

    def node(index):
        if index == stacks:
            return top
        return "vss" if index == 0 else taps.get(index, f"{prefix}chain{index}")

    found = []
    for index in range(stacks, 0, -1):
        middle = f"{prefix}stack{index}"
        found += [netlist.Device(f"{prefix}stack{index}_top", kit.NMOS, node(index), "vdd", middle, "vss",
                                 bias["replica_w"], bias["replica_l"]),
                  netlist.Device(f"{prefix}stack{index}_bottom", kit.NMOS, middle, "vdd", node(index - 1), "vss",
                                 bias["replica_w"], bias["replica_l"])]
    return found


def reference_chain(bias):
    """Replica stacks in series from the loop's node to VSS, tapped for V_ref and the detector."""
    if not 0 < bias["detector_stacks"] < bias["vref_stacks"] < bias["loop_stacks"]:
        raise spec.SizesError(f"[bias] needs 0 < detector_stacks < vref_stacks < loop_stacks, got "
                              f"{bias['detector_stacks']}, {bias['vref_stacks']} and {int(bias['loop_stacks'])}")
    taps = {int(bias["vref_stacks"]): "reference", int(bias["detector_stacks"]): "vdet"}
    return _chain(bias, "loop", "", taps)


def _wide_side(bias, drain, source, prefix):
    return [netlist.Device(f"{prefix}{index}", kit.NMOS, drain, "sense", source, "vss", bias["pair_w"], bias["pair_l"])
            for index in range(int(bias["pair_ratio"]))]


def bias_devices(sizes):
    bias = sizes.part("bias", "replica_w", "replica_l", "loop_stacks", "vref_stacks", "detector_stacks", "mirror_w", "mirror_l",
                      "pair_w", "pair_l", "pair_ratio", "start_w", "start_l", "start_sense_w", "start_kick_w",
                      "buffer_tail_w", "buffer_input_w", "buffer_input_l", "buffer_load_w", "buffer_load_l",
                      "vref_cap_w", "vref_cap_l", "vref_cap_devices", "bias_cap_w", "bias_cap_l", "bias_cap_devices",
                      "mirror_units", "l")
    charge = sizes.part("charge", "w", "l")
    devices = []

    # LOOP
    # The loop runs on a node of its own. Seventeen charge-device gates on it would
    # stretch its settling to hundreds of nanoseconds, so they hang on the output branch.
    devices += _mirror("sense_mirror", "sense", "loop_bias", bias)
    devices += _mirror("bias_mirror", "loop_bias", "loop_bias", bias)
    devices.append(netlist.Device("diode", kit.NMOS, "sense", "sense", "vss", "vss", bias["pair_w"], bias["pair_l"]))
    devices += _wide_side(bias, "loop_bias", "loop", "pair")
    devices += reference_chain(bias)

    # OUTPUT BRANCH
    # A copy of the loop's wide side with its own chain carries the loop's current at
    # the same drain and source voltages, so the vbias diode takes exactly that current.
    devices += output_diode(bias, charge)
    devices += _wide_side(bias, "vbias", "output_loop", "output_pair")
    devices += _chain(bias, "output_loop", "output_")

    # START-UP
    # The pull-up conducts for good, so it is long and weak; once the loop runs the
    # sense node holds the start node low and the kick device off. The kick pulls the
    # loop's node to VSS, since a kick into the sense node left the loop idling at a
    # small current until well after the supply ramp.
    devices += [
        netlist.Device("start_pull", kit.PMOS, "start", "vss", "vdd", "vdd", bias["start_w"], bias["start_l"]),
        netlist.Device("start_sense", kit.NMOS, "start", "sense", "vss", "vss", bias["start_sense_w"], bias["l"]),
        netlist.Device("start_kick", kit.NMOS, "loop_bias", "start", "vss", "vss", bias["start_kick_w"], bias["l"]),
    ]

    # V_REF BUFFER
    devices += [
        netlist.Device("tail_upper", kit.PMOS, "tail_middle", "loop_bias", "vdd", "vdd", bias["buffer_tail_w"], bias["mirror_l"]),
        netlist.Device("tail", kit.PMOS, "tail", "loop_bias", "tail_middle", "vdd", bias["buffer_tail_w"], bias["mirror_l"]),
        netlist.Device("input_reference", kit.PMOS, "fold", "reference", "tail", "vdd",
                       bias["buffer_input_w"], bias["buffer_input_l"]),
        netlist.Device("input_feedback", kit.PMOS, "vref", "vref", "tail", "vdd",
                       bias["buffer_input_w"], bias["buffer_input_l"]),
        netlist.Device("load_diode", kit.NMOS, "fold", "fold", "vss", "vss", bias["buffer_load_w"], bias["buffer_load_l"]),
        netlist.Device("load", kit.NMOS, "vref", "fold", "vss", "vss", bias["buffer_load_w"], bias["buffer_load_l"]),
    ]

    # HOLD CAPACITORS
    # pMOS gates held well into inversion by VDD on their channels
    devices += [netlist.Device(f"vref_cap{index}", kit.PMOS, "vdd", "vref", "vdd", "vdd",
                               bias["vref_cap_w"], bias["vref_cap_l"]) for index in range(int(bias["vref_cap_devices"]))]
    # The vbias capacitors take the charge that the charge devices' sources pull from vbias
    # as their switches close. They are short so that their channels follow within the race.
    devices += [netlist.Device(f"bias_cap{index}", kit.PMOS, "vdd", "vbias", "vdd", "vdd",
                               bias["bias_cap_w"], bias["bias_cap_l"]) for index in range(int(bias["bias_cap_devices"]))]
    return devices


def subckts(sizes):
    return [netlist.subckt("tcam_bias", PORTS, bias_devices(sizes))]
