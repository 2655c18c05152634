"""ngspice runs in their own folders, one thread each; a failed run never passes."""

import math
import re
import subprocess
from pathlib import Path

from tcam import kit

TIMEOUT = 300  # seconds, a guard against a hung run
ERROR_WORD = re.compile(r"\berror\b", re.IGNORECASE)


def run_ngspice(folder, deck_name, log_name, error):
    """Run ngspice -b on a deck in its run folder and return what it printed.

    The output is kept in the folder. A missing ngspice, a time-out, a non-zero exit
    and any line that names an error raise `error`, since ngspice exits 0 after some
    errors in a .control block.
    """
    env = kit.ngspice_env()
    env["OMP_NUM_THREADS"] = "1"
    try:
        run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env, capture_output=True,
                             text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise error("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {TIMEOUT} s on {folder / deck_name}") from None
    output = run.stdout + "\n" + run.stderr
    (folder / log_name).write_text(output)
    flagged = [line.strip() for line in output.splitlines() if ERROR_WORD.search(line)]
    if run.returncode != 0:
        first = flagged[0] if flagged else f"no error line, see {log_name}"
        raise error(f"ngspice exited with {run.returncode} on {folder / deck_name}: {first}")
    if flagged:
        raise error(f"ngspice reported an error on {folder / deck_name}: {flagged[0]}")
    return output


def finite_number(name, text, error, where):
    """A printed value as a float; text that is no finite number raises `error`."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{name} = {text!r} in {where} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{name} = {text} in {where} is not finite")
    return value


# BENCH DECKS
MODEL_LINE = re.compile(r"^\.lib\s+cornerMOSlv\.lib\s+mos_tt\s*$", re.IGNORECASE | re.MULTILINE)


def bench_text(deck, netlist_name, corner, vdd, error):
    """A bench deck set to a corner and supply, its include pointed at the run folder's netlist.

    The deck names the built netlist under build/spice for signoff; a run here reads the
    copy of that netlist in its own folder.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise error(f"bench deck {deck} does not exist")
    text = deck.read_text()
    if "{vdd}" not in text:
        raise error(f"{deck} never uses {{vdd}}")
    text, count = MODEL_LINE.subn(f".lib cornerMOSlv.lib {kit.corner_section(corner)}", text)
    if count != 1:
        raise error(f"{deck} must hold exactly one '.lib cornerMOSlv.lib mos_tt' line, found {count}")
    include = re.compile(rf"^\.include\s+\S*{re.escape(netlist_name)}\s*$", re.IGNORECASE | re.MULTILINE)
    text, count = include.subn(f".include {netlist_name}", text)
    if count != 1:
        raise error(f"{deck} must include {netlist_name} exactly once, found {count}")
    return text.replace("{vdd}", f"{vdd:g}")
