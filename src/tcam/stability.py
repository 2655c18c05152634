"""Monte Carlo read and write margins of the storage cell."""

import argparse
import dataclasses
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm
from tqdm import tqdm

from tcam import kit, simulate, spec

ARRAY_CELLS = 16 * 16 * 2
ARRAY_LOSS = 0.01  # fraction of arrays allowed to hold one failing cell
CELL_LOSS = ARRAY_LOSS / ARRAY_CELLS
REQUIRED_SIGMA = float(norm.isf(CELL_LOSS))

MAX_WORKERS = 2
SNM_AGREEMENT_MV = 5.0

METRICS = ("read_snm_mv", "write_margin_mv")
HALVES = ("read_lobe_1_mv", "read_lobe_2_mv", "write_x_mv", "write_xb_mv")
LABELS = {"read_snm_mv": "read SNM", "write_margin_mv": "write margin",
          "read_lobe_1_mv": "read lobe 1", "read_lobe_2_mv": "read lobe 2",
          "write_x_mv": "write 0 into X", "write_xb_mv": "write 0 into XB"}

# Each margin is the smaller of two halves, so each half gets half the loss
HALF_SIGMA = float(norm.isf(CELL_LOSS / 2))

# Fast-n/slow-p and slow-n/fast-p, which the specification's corner table leaves out
SKEW_CORNERS = (
    ("fs", "fs", 1.08, 27.0),
    ("fs_hot", "fs", 1.08, 125.0),
    ("sf", "sf", 1.08, 27.0),
    ("sf_hot", "sf", 1.08, 125.0),
)


class StabilityError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Margin:
    mean: float
    sigma: float
    least: float
    count: int

    @property
    def ratio(self):
        return self.mean / self.sigma


# CORNERS
def load_corners(path="signoff/tcam.limits.toml", skews=True):
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"limits file {path} does not exist")
    try:
        rows = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise StabilityError(f"{path}: not valid TOML ({error})") from None
    if not rows:
        raise StabilityError(f"{path}: no [[corner]] rows")

    corners = []
    for row in rows:
        try:
            corners.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise StabilityError(f"{path}: corner row {row!r} is incomplete ({error})") from None
    if skews:
        corners += [Corner(*row) for row in SKEW_CORNERS]
    for corner in corners:
        kit.corner_section(corner.process)
    return corners


# DECK
def _size(value):
    return f"{value:.3f}u"


def render_deck(template, section, vdd, temp, seed, storage):
    """Fill in the deck's corner, supply, temperature, seed and size lines."""
    knobs = [
        (r"^\.lib cornerMOSlv\.lib \S+$", f".lib cornerMOSlv.lib {section}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd:g}"),
        (r"^\.temp \S+$", f".temp {temp:g}"),
        (r"^\.option seed=\S+$", f".option seed={int(seed)}"),
        (r"^\.param pull_down_w=\S+ pull_down_l=\S+$",
         f".param pull_down_w={_size(storage.pull_down_w)} pull_down_l={_size(storage.pull_down_l)}"),
        (r"^\.param access_w=\S+ access_l=\S+$",
         f".param access_w={_size(storage.access_w)} access_l={_size(storage.access_l)}"),
        (r"^\.param pull_up_w=\S+ pull_up_l=\S+$",
         f".param pull_up_w={_size(storage.pull_up_w)} pull_up_l={_size(storage.pull_up_l)}"),
    ]
    deck = template
    for pattern, line in knobs:
        deck, count = re.subn(pattern, line, deck, flags=re.MULTILINE)
        if count != 1:
            raise StabilityError(f"the deck has {count} lines matching {pattern!r}, expected exactly one")
    return deck


# PARSING
def parse_margins(text):
    """Margins printed by one run. A missing, doubled or garbled value raises."""
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise StabilityError(f"ngspice reported: {errors[0].strip()}")

    values = {}
    for name in METRICS + HALVES:
        found = re.findall(rf"^\s*{name}\s*=(.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise StabilityError(f"the run printed {len(found)} '{name}' lines, expected exactly one")
        values[name] = simulate.finite_number(name, found[0].strip(), StabilityError, "the run")
    return values


def read_butterfly(path):
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"transfer curves {path} were not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StabilityError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise StabilityError(f"{path}: expected three columns of at least ten rows, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2]


def _largest_square(corner_x, corner_y, reaches, supply):
    """Side of the largest square with its lower-left corner on one curve and its
    upper-right corner on the other, found by bisection from every point."""
    low = np.zeros_like(corner_x)
    high = np.maximum(supply - np.maximum(corner_x, corner_y), 0.0)

    # Squares must stay inside the supply box. Beyond a stable point the curves
    # swap sides, and the clamped ends of the sweep would otherwise give a false
    # square that leaves the box.
    inside = (reaches(corner_x, corner_y, low) > 0) & (reaches(corner_x, corner_y, high) <= 0)
    for _ in range(60):
        middle = (low + high) / 2
        above = reaches(corner_x, corner_y, middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return float(np.where(inside, low, 0.0).max())


def snm_from_curves(sweep, store, complement):
    """Read SNM in volts from the two half-cell transfer curves, in the plain axes.

    store is X against the gate voltage of its inverter and complement is XB
    against its own. A bistable cell gives two lobes and the smaller counts, and
    a cell that has lost a lobe gives zero."""
    order = np.argsort(sweep)
    sweep, store, complement = sweep[order], store[order], complement[order]
    supply = float(sweep[-1])
    complement_of = lambda x: np.interp(x, sweep, complement)
    store_of = lambda xb: np.interp(xb, sweep, store)

    lobe_1 = _largest_square(store, sweep, lambda x, y, side: complement_of(x + side) - (y + side), supply)
    lobe_2 = _largest_square(sweep, complement, lambda x, y, side: store_of(y + side) - (x + side), supply)
    return min(lobe_1, lobe_2)


# STATISTICS
def summarize(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise StabilityError(f"{values.size} sample(s) give no spread, at least two are needed")
    if not np.all(np.isfinite(values)):
        raise StabilityError("a sample is not finite")
    sigma = float(values.std(ddof=1))
    if sigma <= 0:
        raise StabilityError("the samples have no spread; is mismatch switched on?")
    return Margin(float(values.mean()), sigma, float(values.min()), int(values.size))


def passes(margin, required=REQUIRED_SIGMA):
    return margin.ratio >= required


def worst_corner(results, metric=None):
    """The (corner, metric, mean/sigma) with the least mean/sigma."""
    metrics = METRICS if metric is None else (metric,)
    rows = [(name, key, margins[key].ratio) for name, margins in results.items() for key in metrics]
    if not rows:
        raise StabilityError("no results to compare")
    return min(rows, key=lambda row: row[2])


# RUNS
def run_sample(deck_text, folder, check_curves=True):
    folder = kit.prepare_run_folder(folder)
    (folder / "deck.sp").write_text(deck_text)
    log = simulate.run_ngspice(folder, "deck.sp", "deck.log", StabilityError)
    try:
        values = parse_margins(log)
    except StabilityError as error:
        raise StabilityError(f"{folder}: {error}") from None

    if check_curves:
        python_snm = 1000 * snm_from_curves(*read_butterfly(folder / "butterfly.txt"))
        if abs(python_snm - max(values["read_snm_mv"], 0.0)) > SNM_AGREEMENT_MV:
            raise StabilityError(
                f"{folder}: deck read SNM {values['read_snm_mv']:.1f} mV and the SNM of its transfer "
                f"curves {python_snm:.1f} mV differ by more than {SNM_AGREEMENT_MV} mV")
        values["curve_snm_mv"] = python_snm
    return values


def study(corners, samples, storage, deck="benches/storage_stability.sp", out="build/stability",
          workers=MAX_WORKERS, first_seed=1, mismatch=True):
    """Run every corner for a fixed list of seeds and return the samples per corner."""
    if not 1 <= workers <= MAX_WORKERS:
        raise StabilityError(f"{workers} workers asked for; between 1 and {MAX_WORKERS} are allowed")
    if samples < 1:
        raise StabilityError("at least one sample is needed")
    deck = Path(deck)
    if not deck.is_file():
        raise StabilityError(f"deck {deck} does not exist")
    template = deck.read_text()

    # Every corner uses the same seeds, so the corners see the same draws.
    jobs = []
    for corner in corners:
        section = kit.corner_section(corner.process) + ("_mismatch" if mismatch else "")
        for seed in range(first_seed, first_seed + samples):
            text = render_deck(template, section, corner.vdd, corner.temp, seed, storage)
            jobs.append((corner.name, seed, text, Path(out) / corner.name / f"seed{seed:04d}"))

    samples_by_corner = {corner.name: {} for corner in corners}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_sample, text, folder): (name, seed) for name, seed, text, folder in jobs}
        try:
            for future in tqdm(as_completed(futures), total=len(futures), desc="stability", unit="run"):
                name, seed = futures[future]
                samples_by_corner[name][seed] = future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return {name: [runs[seed] for seed in sorted(runs)] for name, runs in samples_by_corner.items()}


def margins(samples_by_corner):
    return {name: {key: summarize([run[key] for run in runs]) for key in METRICS + HALVES}
            for name, runs in samples_by_corner.items()}


# REPORT
def table(results):
    lines = ["| Corner | Read mean (mV) | Read sigma (mV) | Read least (mV) | Read mean/sigma "
             "| Write mean (mV) | Write sigma (mV) | Write least (mV) | Write mean/sigma |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for name, row in results.items():
        cells = [name]
        for key in METRICS:
            margin = row[key]
            mark = "" if passes(margin) else " (miss)"
            cells += [f"{margin.mean:.1f}", f"{margin.sigma:.1f}", f"{margin.least:.1f}", f"{margin.ratio:.2f}{mark}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def halves_table(results):
    lines = ["| Corner | " + " | ".join(f"{LABELS[key][0].upper() + LABELS[key][1:]} mean/sigma" for key in HALVES) + " |",
             "|---|" + "---:|" * len(HALVES)]
    for name, row in results.items():
        cells = [f"{row[key].ratio:.2f}" + ("" if passes(row[key], HALF_SIGMA) else " (miss)") for key in HALVES]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def nominal_table(samples_by_corner):
    lines = ["| Corner | Read SNM (mV) | Read SNM from curves (mV) | Write margin (mV) |",
             "|---|---:|---:|---:|"]
    for name, runs in samples_by_corner.items():
        run = runs[0]
        lines.append(f"| {name} | {run['read_snm_mv']:.1f} | {run['curve_snm_mv']:.1f} | {run['write_margin_mv']:.1f} |")
    return "\n".join(lines)


def _override(storage, settings):
    fields = {field.name for field in dataclasses.fields(storage)} - {"cell_ratio", "pull_up_ratio"}
    changes = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        if key not in fields:
            raise StabilityError(f"--set {setting}: '{key}' is not one of {sorted(fields)}")
        try:
            changes[key] = float(value)
        except ValueError:
            raise StabilityError(f"--set {setting}: '{value}' is not a number") from None
    return dataclasses.replace(storage, **changes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tcam.stability", description=__doc__)
    parser.add_argument("--samples", type=int, default=200, help="mismatch samples per corner")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--corners", help="comma-separated corner names; all by default")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--limits", default="signoff/tcam.limits.toml")
    parser.add_argument("--deck", default="benches/storage_stability.sp")
    parser.add_argument("--out", default="build/stability")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=UM",
                        help="override one [storage] size, e.g. access_w=0.22")
    parser.add_argument("--nominal", action="store_true", help="one run per corner without mismatch")
    args = parser.parse_args(argv)

    try:
        storage = _override(spec.load_sizes(args.sizes).storage, args.set)
        corners = load_corners(args.limits)
        if args.corners:
            wanted = args.corners.split(",")
            unknown = set(wanted) - {corner.name for corner in corners}
            if unknown:
                raise StabilityError(f"unknown corner(s): {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in wanted]
        sizes_line = ", ".join(f"{key} {getattr(storage, key):g} um" for key in
                               ("pull_down_w", "pull_down_l", "access_w", "access_l", "pull_up_w", "pull_up_l"))
        print(f"sizes: {sizes_line}")

        if args.nominal:
            runs = study(corners, 1, storage, args.deck, args.out, args.workers, args.first_seed, mismatch=False)
            print(nominal_table(runs))
            return 0

        runs = study(corners, args.samples, storage, args.deck, args.out, args.workers, args.first_seed)
        results = margins(runs)
    except (StabilityError, kit.KitError, spec.SizesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{args.samples} samples per corner, seeds {args.first_seed} to {args.first_seed + args.samples - 1}")
    print(table(results))
    print(f"\nHalves, each against {HALF_SIGMA:.2f} sigma")
    print(halves_table(results))
    corner, metric, ratio = worst_corner(results)
    misses = [(name, LABELS[key]) for name, row in results.items() for key in METRICS if not passes(row[key])]
    print(f"worst: {corner} {LABELS[metric]} at {ratio:.2f} sigma, required {REQUIRED_SIGMA:.2f}")
    if misses:
        print("misses: " + ", ".join(f"{name} {label}" for name, label in misses))
        return 1
    print("every corner meets the requirement")
    return 0


if __name__ == "__main__":
    sys.exit(main())
