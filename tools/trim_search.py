#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim_search.py     Trim code search for the BQ500 LO
# ------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

FIRST_CODE       = 0
LAST_CODE        = 31
TARGET_MHZ       = 500.0
MAX_MEASUREMENTS = 10

NGSPICE     = "ngspice"
TCLSH       = "tclsh"
POST_SCRIPT = os.path.join("bench", "bq_post.tcl")
POST_BENCH  = "trimmed"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"@[A-Z_]+@")


class TrimTableError(ValueError):
    """The frequency table cannot decide a trim code."""


class BenchError(RuntimeError):
    """A simulation or measurement of the command bench failed."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    freq_mhz: float
    error_pct: float
    in_range: bool


# ------------------------------------------------------------------------
# Code pick
# ------------------------------------------------------------------------

def _check_frequency(code, freq_mhz):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimTableError(f"code {code!r} is not an integer")
    if not FIRST_CODE <= code <= LAST_CODE:
        raise TrimTableError(
            f"code {code} is outside {FIRST_CODE}..{LAST_CODE}")
    if (isinstance(freq_mhz, bool) or not isinstance(freq_mhz, (int, float))
            or not math.isfinite(freq_mhz) or freq_mhz <= 0):
        raise TrimTableError(
            f"frequency {freq_mhz!r} MHz at code {code} is not a positive "
            "finite number")


def _result(code, freq_mhz, target_mhz, in_range=True):
    error_pct = 100.0 * (freq_mhz - target_mhz) / target_mhz
    return TrimResult(code, float(freq_mhz), error_pct, in_range)


def pick_code(table, target_mhz=TARGET_MHZ):
    """Return the trim code nearest the target from a code -> MHz table."""
    if not math.isfinite(target_mhz) or target_mhz <= 0:
        raise TrimTableError(f"target {target_mhz!r} MHz is not valid")
    if len(table) < 2:
        raise TrimTableError(
            f"table is short: {len(table)} code(s), at least 2 are needed")
    for code, freq_mhz in table.items():
        _check_frequency(code, freq_mhz)

    codes = sorted(table)
    for lower, upper in zip(codes, codes[1:]):
        if table[upper] >= table[lower]:
            raise TrimTableError(
                f"table is not monotonic: {table[lower]:g} MHz at code "
                f"{lower}, {table[upper]:g} MHz at code {upper}")

    # Ends of the table
    first, last = codes[0], codes[-1]
    if target_mhz > table[first]:
        if first == FIRST_CODE:
            return _result(first, table[first], target_mhz, in_range=False)
        raise TrimTableError(
            f"target is above the table, code {first - 1} must be measured")
    if target_mhz < table[last]:
        if last == LAST_CODE:
            return _result(last, table[last], target_mhz, in_range=False)
        raise TrimTableError(
            f"target is below the table, code {last + 1} must be measured")

    # Bracket inside the table
    for lower, upper in zip(codes, codes[1:]):
        high, low = table[lower], table[upper]
        if not high >= target_mhz >= low:
            continue
        if target_mhz == high:
            return _result(lower, high, target_mhz)
        if target_mhz == low:
            return _result(upper, low, target_mhz)
        if upper - lower > 1:
            raise TrimTableError(
                f"target lies between codes {lower} and {upper}, which are "
                f"not adjacent, so code {lower + 1} must be measured")

        # An exact tie goes to the lower code (the higher frequency). Both
        # codes are equally far from the target, so this is simply the rule.
        if high - target_mhz <= target_mhz - low:
            return _result(lower, high, target_mhz)
        return _result(upper, low, target_mhz)

    raise TrimTableError("target is not bracketed by the table")


# ------------------------------------------------------------------------
# Bisection search
# ------------------------------------------------------------------------

def search(measure, target_mhz=TARGET_MHZ):
    """Bisect for the trim code; return the pick and the measured table."""
    table = {}

    def measure_once(code):
        if len(table) >= MAX_MEASUREMENTS:
            raise TrimTableError(
                f"search needs more than {MAX_MEASUREMENTS} measurements")
        freq_mhz = measure(code)
        _check_frequency(code, freq_mhz)
        table[code] = freq_mhz
        return freq_mhz

    # The bracket keeps f(lower) >= target > f(upper); codes -1 and 32 stand
    # for unbounded frequencies beyond the ends and are never measured.
    lower, upper = FIRST_CODE - 1, LAST_CODE + 1
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if measure_once(middle) >= target_mhz:
            lower = middle
        else:
            upper = middle

    return pick_code(table, target_mhz), table


# ------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match is None:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


class Bench:

    def __init__(self, root, run_dir, header, netlist, template, top):
        self.root = root
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.template = template
        self.top = top
        self.runs = 0

    def write_deck(self, stem, code, stop_ns):
        deck = os.path.join(self.run_dir, stem + ".sp")
        wave = os.path.join(self.run_dir, stem + ".dat")
        text = self.template
        for name, value in (("@HEADER@",  self.header),
                            ("@NETLIST@", self.netlist),
                            ("@TOP@",     self.top),
                            ("@ROOT@",    self.root),
                            ("@CODE@",    str(code)),
                            ("@STOP_NS@", f"{stop_ns:g}"),
                            ("@WAVE@",    wave)):
            text = text.replace(name, value)
        left = sorted(set(PLACEHOLDER.findall(text)))
        if left:
            raise BenchError(
                f"template leaves unknown placeholders {', '.join(left)}")
        with open(deck, "w") as handle:
            handle.write(text)
        return deck, wave

    def run(self, stem, code, stop_ns, needed):
        deck, wave = self.write_deck(stem, code, stop_ns)
        log = os.path.splitext(deck)[0] + ".log"
        if os.path.exists(wave):
            os.remove(wave)

        # Simulation
        self.runs += 1
        with open(log, "w") as handle:
            status = subprocess.run(
                [NGSPICE, "-b", deck], cwd=self.run_dir,
                stdin=subprocess.DEVNULL, stdout=handle,
                stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError(
                f"ngspice exited with {status} on {deck}, see {log}")
        if not os.path.isfile(wave):
            raise BenchError(f"{deck} wrote no waveform {wave}, see {log}")

        # Measurement
        post = subprocess.run(
            [TCLSH, os.path.join(self.root, POST_SCRIPT), POST_BENCH, wave],
            cwd=self.root, stdin=subprocess.DEVNULL,
            capture_output=True, text=True)
        post_log = os.path.splitext(deck)[0] + "_post.log"
        with open(post_log, "w") as handle:
            handle.write(post.stdout + post.stderr)
        if post.returncode != 0:
            raise BenchError(
                f"post measurement exited with {post.returncode} on {deck}, "
                f"see {log} and {post_log}")
        figures = parse_figures(post.stdout)
        for name in needed:
            if name not in figures or not math.isfinite(figures[name]):
                raise BenchError(
                    f"post measurement gave no {name} for {deck}, "
                    f"see {log} and {post_log}")
        return figures


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "freq_mhz"])
        for code in sorted(table):
            writer.writerow([code, f"{table[code]:.4f}"])


def read_environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name, "")
        if not value:
            raise BenchError(f"environment variable {name} is not set")
        values[name] = os.path.abspath(value)
    values["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "").strip()
    return values


def top_file(seed, top, sample_top):
    """The netlist of bq_top for this run: a mismatch sample (a seed is set)
    takes the schematic quad where one is given."""
    if seed and not seed.isdigit():
        raise BenchError(f"seed {seed!r} is not a whole number")
    return sample_top if seed and sample_top else top


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Search the BQ500 trim code for the command bench.")
    parser.add_argument("--template", required=True,
                        help="deck template, relative to the project root")
    parser.add_argument("--top", required=True,
                        help="netlist of bq_top for the nominal runs")
    parser.add_argument("--sample-top", default="",
                        help="netlist of bq_top for the mismatch samples")
    parser.add_argument("--search-ns", type=float, default=150.0,
                        help="transient length of each search run")
    parser.add_argument("--final-ns", type=float, default=300.0,
                        help="transient length of the run at the chosen code")
    parser.add_argument("--target-mhz", type=float, default=TARGET_MHZ,
                        help="target frequency")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    root = os.getcwd()

    try:
        environment = read_environment()
        with open(os.path.join(root, arguments.template)) as handle:
            template = handle.read()
        top = os.path.join(root, top_file(environment["SIGNOFF_SEED"],
                                          arguments.top, arguments.sample_top))
        if not os.path.isfile(top):
            raise BenchError(f"no top netlist {top}")
    except (BenchError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"trim_search: top netlist {top}", file=sys.stderr)

    run_dir = environment["SIGNOFF_DIR"]
    os.makedirs(run_dir, exist_ok=True)
    bench = Bench(root, run_dir, environment["SIGNOFF_HEADER"],
                  environment["SIGNOFF_NETLIST"], template, top)

    def measure(code):
        figures = bench.run(f"search_code_{code:02d}", code,
                            arguments.search_ns, ["freq_mhz"])
        print(f"trim_search: code {code:2d} gives {figures['freq_mhz']:.3f} "
              "MHz", file=sys.stderr)
        return figures["freq_mhz"]

    # Search, then the final run at the chosen code
    try:
        result, table = search(measure, arguments.target_mhz)
        write_table(os.path.join(run_dir, "trim_table.csv"), table)
        final = bench.run(f"final_code_{result.code:02d}", result.code,
                          arguments.final_ns,
                          ["freq_mhz", "iq_phase_deg", "quad_error_deg"])
    except (BenchError, TrimTableError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    freq_mhz = final["freq_mhz"]
    error_pct = 100.0 * (freq_mhz - arguments.target_mhz) / arguments.target_mhz
    print(f"code = {result.code}")
    print(f"freq_mhz = {freq_mhz:.4f}")
    print(f"freq_error_pct = {error_pct:.4f}")
    print(f"iq_phase_deg = {final['iq_phase_deg']:.4f}")
    print(f"quad_error_deg = {final['quad_error_deg']:.4f}")
    print(f"search_runs = {len(table)}")
    print(f"in_range = {int(result.in_range)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
