"""ngspice runs in their own folders, one thread each; a failed run never passes."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator
from tqdm import tqdm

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


def printed(text, names, error, where):
    """Figures printed as `name = value`, each exactly once and a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^[ \t]*{name}[ \t]*=(.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise error(f"{where} printed {len(found)} '{name}' lines, expected exactly one")
        values[name] = finite_number(name, found[0].strip(), error, where)
    return values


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


# BATCHES
DECK_NAME = "deck.sp"
MAX_WORKERS = 3


def run_batch(jobs, error, workers=MAX_WORKERS, timeout=TIMEOUT, label="ngspice"):
    """Run decks through spicelib, each in its own folder, and return what each printed.

    `jobs` maps a key to (folder, deck text). The folder gets the kit's .spiceinit and
    the deck. The runs go `workers` at a time with one ngspice thread each, and the
    first failed run, time-out or error line raises `error` once the runs in flight
    have ended, so a caller never sees part of a batch.

    spicelib's NGspiceSimulator.run is called directly rather than through SimRunner,
    because SimRunner writes every run into one output folder and ngspice must start
    in the folder that holds its .spiceinit. spicelib's default `-D ngbehavior=kiltpsa`
    is switched off. Under it ngspice reads `.lib cornerMOSlv.lib mos_tt` as an include
    of a file named mos_tt and stops, which every device table deck did at tt. Without
    it the four device table decks printed the same figures, to all six digits, as
    `ngspice -b` through run_ngspice.
    """
    if not 1 <= workers <= MAX_WORKERS:
        raise error(f"{workers} workers asked for; between 1 and {MAX_WORKERS} are allowed")
    if not jobs:
        return {}

    # spicelib starts ngspice with this process's environment and takes no other.
    os.environ["PDK"] = kit.ngspice_env()["PDK"]
    os.environ["OMP_NUM_THREADS"] = "1"
    NGspiceSimulator.set_compatibility_mode(None)

    outputs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_batch_job, folder, text, error, timeout): key
                   for key, (folder, text) in jobs.items()}
        try:
            for future in tqdm(as_completed(futures), total=len(futures), desc=label, unit="run"):
                outputs[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return {key: outputs[key] for key in jobs}


def _run_batch_job(folder, text, error, timeout):
    folder = kit.prepare_run_folder(folder).resolve()
    deck = folder / DECK_NAME
    logs = (deck.with_suffix(".log"), deck.with_suffix(".exe.log"))
    for path in (*logs, deck.with_suffix(".raw")):
        path.unlink(missing_ok=True)
    deck.write_text(text)

    try:
        code = NGspiceSimulator.run(deck, timeout=timeout, cwd=folder, exe_log=True)
    except SpiceSimulatorError:
        raise error("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {timeout} s on {deck}") from None

    output = "\n".join(path.read_text(errors="replace") for path in logs if path.is_file())
    flagged = [line.strip() for line in output.splitlines() if ERROR_WORD.search(line)]
    if code != 0:
        first = flagged[0] if flagged else f"no error line, see {logs[0]}"
        raise error(f"ngspice exited with {code} on {deck}: {first}")
    if flagged:
        raise error(f"ngspice reported an error on {deck}: {flagged[0]}")
    return output
