"""Bias cell bench: V_ref, vdet, vbias, k, static current, start-up and the capacitance on V_ref and vbias."""

from tcam import equations
from tcam.benches.bench import Bench, BenchError

SETTLED_SHARE = 0.5   # a V_ref further than this from its target means the loop never started


def settled_figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the bias bench expects one run at {condition.name}, got {len(runs)}")
    values = dict(runs[0])
    target = sizes.part("sense", "vref")["vref"]
    if abs(values["vref_v"] - target) > SETTLED_SHARE * target:
        raise BenchError(f"V_ref settled at {values['vref_v']:.4f} V at {condition.name}, "
                         f"far from its {target} V: the bias loop did not start")
    least = sizes.part("bias", "vref_cap_pf")["vref_cap_pf"]
    if not values["vref_cap_pf"] >= least:
        raise BenchError(f"vref carries {values['vref_cap_pf']:.3f} pF at {condition.name}, "
                         f"under the {least} pF that [bias] vref_cap_pf asks for")
    if not values["vbias_cap_pf"] > 0:
        raise BenchError(f"vbias carries {values['vbias_cap_pf']:.3g} pF at {condition.name}: "
                         f"the probe did not reach it")
    if values["line_ua"] <= 0:
        raise BenchError(f"the charge device fed {values['line_ua']:.3g} uA into its stack at {condition.name}")
    if values["static_ua"] <= 0:
        raise BenchError(f"the bias cell drew {values['static_ua']:.3g} uA at {condition.name}")
    cycle_ns = sizes.part("sense", "cycle_ns")["cycle_ns"]
    values["static_energy_fj"] = values["static_ua"] * condition.vdd * cycle_ns
    return values


def settled_predicted(name, prediction, sizes):
    return {"vref_v": prediction["vref"], "vdet_v": prediction["v_detector"],
            "k": sizes.part("sense", "k")["k"],
            "static_ua": equations.BIAS_STATIC_SHARE * prediction["i_ml_ua"],
            "static_energy_fj": prediction["energy_fj"]["bias and V_ref buffer"]}


BENCHES = (
    Bench("bias", "bias.sp", ("vref_v", "vdet_v", "vbias_v", "k", "line_ua", "static_ua", "startup_ns", "bias_startup_ns",
                              "vref_cap_pf", "vbias_cap_pf"),
          ("tt", "ss_hot", "ff_cold", "ff_hot", "tt_0v9", "ss_hot_0v9"), figures=settled_figures,
          predicted=settled_predicted,
          units={"vref_v": "V", "vdet_v": "V", "vbias_v": "V", "k": "", "line_ua": "uA", "static_ua": "uA", "startup_ns": "ns",
                 "bias_startup_ns": "ns", "vref_cap_pf": "pF", "vbias_cap_pf": "pF",
                 "static_energy_fj": "fJ"}),
)
