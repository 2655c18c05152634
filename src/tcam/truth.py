"""Ternary truth table and the tile bench that checks it in ngspice."""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from tcam import build, kit, simulate, spec
from tcam.layout import tile

# Stored state as (X, Y) and search value as (SL, SLB)
STORED = {"0": (1, 0), "1": (0, 1), "x": (0, 0), "invalid": (1, 1)}
SEARCH = {"0": (0, 1), "1": (1, 0), "mask": (0, 0)}

# BENCH PLAN
# These must agree with the stored states and search pulses of the deck.
BENCH_WORDS = (("0", "1"), ("invalid", "x"))
BENCH_CYCLES = (("0", "mask"), ("1", "mask"), ("mask", "0"), ("mask", "1"), ("mask", "mask"))

DECK = "benches/tile_truth.sp"
TILE_NETLIST = f"{tile.TILE}.spice"
RESULT_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
BEGIN, END = "truth begin", "truth end"


class TruthError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    stored: str
    search: str
    word: int
    cycle: int  # counted from 1, as in the deck

    @property
    def name(self):
        return f"ml{self.word}_c{self.cycle}"


@dataclass(frozen=True)
class TileTruth:
    supply: float
    levels: dict  # match-line voltage by name, e.g. ml0_c1
    cases: int
    errors: int
    folder: Path
    command: str

    def matched(self, name):
        return self.levels[name] > self.supply / 2

    def wrong(self):
        expected = expected_matches()
        return sorted(name for name, match in expected.items() if self.matched(name) != match)


# TRUTH TABLE
def _stored(value):
    try:
        return STORED[value]
    except (KeyError, TypeError):
        raise ValueError(f"stored value {value!r} is not one of {', '.join(STORED)}") from None


def _search(value):
    try:
        return SEARCH[value]
    except (KeyError, TypeError):
        raise ValueError(f"search value {value!r} is not one of {', '.join(SEARCH)}") from None


def cell_mismatch(stored, search):
    x, y = _stored(stored)
    sl, slb = _search(search)
    return bool((sl and x) or (slb and y))


def word_match(stored_word, search_word):
    stored_word, search_word = tuple(stored_word), tuple(search_word)
    if len(stored_word) != len(search_word):
        raise ValueError(f"word of {len(stored_word)} stored bits searched with {len(search_word)} bits")
    mismatches = [cell_mismatch(stored, search) for stored, search in zip(stored_word, search_word)]
    return not any(mismatches)


# BENCH EXPECTATIONS
def expected_matches():
    return {f"ml{word}_c{cycle}": word_match(stored, searched)
            for cycle, searched in enumerate(BENCH_CYCLES, start=1)
            for word, stored in enumerate(BENCH_WORDS)}


def bench_cases():
    """Every stored state against every search, each at a word whose other cells match."""
    cases = []
    for stored in STORED:
        for search in SEARCH:
            case = _isolating_sample(stored, search)
            if case is None:
                raise TruthError(f"the bench plan never shows stored {stored} against search {search} alone")
            cases.append(case)
    return cases


def _isolating_sample(stored, search):
    for cycle, searched in enumerate(BENCH_CYCLES, start=1):
        for word, stored_word in enumerate(BENCH_WORDS):
            for column, (held, driven) in enumerate(zip(stored_word, searched)):
                if (held, driven) != (stored, search):
                    continue
                others = [cell_mismatch(s, q)
                          for index, (s, q) in enumerate(zip(stored_word, searched)) if index != column]
                if not any(others):
                    return Case(stored, search, word, cycle)
    return None


# RUNNER
def run_tile_truth(sizes_path="design/sizes.toml", folder="build/truth", corner="tt", vdd=1.08,
                   deck=DECK, netlist=None):
    deck = Path(deck)
    text = simulate.bench_text(deck, TILE_NETLIST, corner, vdd, TruthError)

    folder = kit.prepare_run_folder(folder)
    for stale in (folder / TILE_NETLIST, folder / deck.name, folder / "ngspice.out"):
        stale.unlink(missing_ok=True)
    if netlist is None:
        build.write_netlists(spec.load_sizes(sizes_path), folder)
    else:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise TruthError(f"tile netlist {netlist} does not exist")
        shutil.copy(netlist, folder / TILE_NETLIST)
    (folder / deck.name).write_text(text)

    output = simulate.run_ngspice(folder, deck.name, "ngspice.out", TruthError)
    values = _parse(output, folder)
    return _result(values, folder, f"ngspice -b {deck.name}")


def _parse(output, folder):
    lines = [line.strip() for line in output.splitlines()]
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise TruthError(f"ngspice output in {folder} lacks exactly one '{BEGIN}' ... '{END}' block")
    start, stop = lines.index(BEGIN), lines.index(END)
    if stop < start:
        raise TruthError(f"ngspice output in {folder} closes the result block before opening it")

    values = {}
    for line in lines[start + 1:stop]:
        if not line:
            continue
        found = RESULT_LINE.match(line)
        if not found:
            raise TruthError(f"unparsed line in the result block of {folder}: {line!r}")
        name, text = found.groups()
        value = simulate.finite_number(name, text, TruthError, folder)
        if name in values:
            raise TruthError(f"{name} is printed twice in {folder}")
        values[name] = value
    return values


def _result(values, folder, command):
    levels = set(expected_matches())
    wanted = levels | {"supply", "cases", "errors"}
    missing = sorted(wanted - set(values))
    if missing:
        raise TruthError(f"the bench in {folder} printed no {', '.join(missing)}")
    unknown = sorted(set(values) - wanted)
    if unknown:
        raise TruthError(f"the bench in {folder} printed unexpected values {', '.join(unknown)}")
    for name in ("cases", "errors"):
        if values[name] != int(values[name]) or values[name] < 0:
            raise TruthError(f"{name} = {values[name]} in {folder} is not a count")
    if values["supply"] <= 0:
        raise TruthError(f"supply = {values['supply']} in {folder} is not a supply")
    return TileTruth(values["supply"], {name: values[name] for name in sorted(levels)},
                     int(values["cases"]), int(values["errors"]), Path(folder), command)
