"""Line capacitance bench of the array core and the figures it prints."""

import shutil
from pathlib import Path

from tcam import kit, simulate

DECK = "benches/line_caps.sp"
CORE_NETLIST = "tcam_core.spice"
FIGURES = ("sl_rise_ff", "ml_match_ff", "dml_ff", "dummy_pct")
CAPACITANCES = ("sl_rise_ff", "ml_match_ff", "dml_ff")
PERCENT_SLACK = 0.01  # percentage points, for six printed digits



class LineCapsError(Exception):
    pass


# RUNNER
def run_line_caps(netlist, folder="build/line_caps", corner="tt", vdd=1.08, deck=DECK):
    deck, netlist = Path(deck), Path(netlist)
    if not netlist.is_file():
        raise LineCapsError(f"core netlist {netlist} does not exist")
    text = simulate.bench_text(deck, CORE_NETLIST, corner, vdd, LineCapsError)

    folder = kit.prepare_run_folder(folder)
    (folder / "ngspice.out").unlink(missing_ok=True)
    shutil.copy(netlist, folder / CORE_NETLIST)
    (folder / deck.name).write_text(text)
    output = simulate.run_ngspice(folder, deck.name, "ngspice.out", LineCapsError)
    return parse_figures(output, folder)


# PARSING
def parse_figures(text, where="the run"):
    figures = simulate.printed(text, FIGURES, LineCapsError, where)

    for name in CAPACITANCES:
        if figures[name] <= 0:
            raise LineCapsError(f"{name} = {figures[name]} in {where} is not a positive capacitance")
    percent = 100 * (figures["dml_ff"] - figures["ml_match_ff"]) / figures["ml_match_ff"]
    if abs(figures["dummy_pct"] - percent) > PERCENT_SLACK:
        raise LineCapsError(f"dummy_pct = {figures['dummy_pct']} in {where} does not follow from "
                            f"dml_ff and ml_match_ff, which give {percent:.4f}")
    return figures
