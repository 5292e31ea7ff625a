# ------------------------------------------------------------------------
# test_trim_search.py     Tests of the trim code search
# ------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL  = os.path.join(ROOT, "tools", "trim_search.py")
CASES = os.path.join(ROOT, "tests", "cases", "trim")
POST  = os.path.join(ROOT, "bench", "bq_post.tcl")

sys.path.insert(0, os.path.join(ROOT, "tools"))

from trim_search import (BenchError, TrimTableError, pick_code,  # noqa: E402
                         search, top_file)


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

def affine_table():
    """700 MHz at code 0 to 370 MHz at code 31, affine in period."""
    first, last = 1 / 700, 1 / 370
    return {code: 1 / (first + code * (last - first) / 31)
            for code in range(32)}


def uneven_table():
    """Monotonic table whose steps vary from 0.4 to 3.3 %."""
    table, freq_mhz = {}, 720.0
    for code in range(32):
        table[code] = freq_mhz
        freq_mhz *= 1 - (0.004 + 0.029 * ((code * 7) % 11) / 10)
    return table


# ------------------------------------------------------------------------
# Code pick
# ------------------------------------------------------------------------

def test_full_table_known_answer():
    result = pick_code(affine_table())
    assert result.code == 14
    assert result.in_range
    assert result.freq_mhz == pytest.approx(499.005, abs=1e-3)
    assert result.error_pct == pytest.approx(-0.199, abs=1e-3)


def test_partial_table_known_answer():
    table = {15: 480.0, 7: 560.0, 11: 515.0, 13: 503.0, 14: 492.0}
    result = pick_code(table)
    assert (result.code, result.in_range) == (13, True)
    assert result.error_pct == pytest.approx(0.6)


def test_exact_hit_needs_no_neighbour():
    assert pick_code({10: 530.0, 16: 500.0, 20: 470.0}).code == 16


def test_tie_goes_to_lower_code():
    assert pick_code({13: 510.0, 14: 490.0}).code == 13
    assert pick_code({13: 510.0, 14: 490.0}, target_mhz=490.0).code == 14


@pytest.mark.parametrize("table", [{3: 600.0, 4: 610.0},
                                   {3: 600.0, 4: 600.0},
                                   {0: 700.0, 5: 600.0, 9: 640.0, 31: 370.0}])
def test_non_monotonic_table_fails(table):
    with pytest.raises(TrimTableError, match="not monotonic"):
        pick_code(table)


@pytest.mark.parametrize("table", [{}, {14: 500.0}])
def test_short_table_fails(table):
    with pytest.raises(TrimTableError, match="short"):
        pick_code(table)


@pytest.mark.parametrize("table", [{-1: 720.0, 31: 370.0},
                                   {0: 700.0, 32: 360.0},
                                   {0: 700.0, 31: math.nan},
                                   {0: math.inf, 31: 370.0},
                                   {0: 700.0, 31: 0.0},
                                   {0: 700.0, 31: -370.0}])
def test_bad_entry_fails(table):
    with pytest.raises(TrimTableError):
        pick_code(table)


def test_non_adjacent_bracket_fails():
    with pytest.raises(TrimTableError, match="code 11 must be measured"):
        pick_code({10: 520.0, 12: 490.0})


def test_table_not_reaching_target_fails():
    with pytest.raises(TrimTableError, match="code 4 must be measured"):
        pick_code({5: 480.0, 6: 470.0})
    with pytest.raises(TrimTableError, match="code 7 must be measured"):
        pick_code({5: 530.0, 6: 520.0})


def test_target_beyond_range_flags_end_code():
    table = affine_table()
    above = pick_code(table, target_mhz=720.0)
    assert (above.code, above.in_range) == (0, False)
    below = pick_code(table, target_mhz=360.0)
    assert (below.code, below.in_range) == (31, False)
    assert below.error_pct == pytest.approx(100 * (370 - 360) / 360)


# ------------------------------------------------------------------------
# Bisection search
# ------------------------------------------------------------------------

def search_targets(table):
    """Targets over and past the range, on codes and at exact midpoints."""
    targets = [table[0] * 1.05, table[31] * 0.95]
    for code in range(32):
        targets.append(table[code])
        targets.append(table[code] * 0.999)
        if code < 31:
            targets.append((table[code] + table[code + 1]) / 2)
    return targets


@pytest.mark.parametrize("make_table", [affine_table, uneven_table])
def test_search_matches_exhaustive_pick(make_table):
    table = make_table()
    for target_mhz in search_targets(table):
        measured = []

        def measure(code):
            measured.append(code)
            return table[code]

        result, found = search(measure, target_mhz)
        assert result == pick_code(table, target_mhz), target_mhz
        assert len(measured) <= 6
        assert len(set(measured)) == len(measured)
        assert found == {code: table[code] for code in measured}


def test_search_reports_non_monotonic_device():
    table = affine_table()
    table[16], table[17] = table[17], table[16]
    with pytest.raises(TrimTableError, match="not monotonic"):
        search(lambda code: table[code], 482.0)


# ------------------------------------------------------------------------
# Command line on the stand-in bench
# ------------------------------------------------------------------------

def run_command(root, run_dir, template, seed="1"):
    environment = dict(os.environ,
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED=seed, SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_HEADER=os.path.join(CASES,
                                                   "stand_in_header.sp"),
                       SIGNOFF_NETLIST=os.path.join(CASES,
                                                    "stand_in_netlist.sp"))
    os.makedirs(run_dir, exist_ok=True)
    return subprocess.run(
        [sys.executable, TOOL, "--template", os.path.join(CASES, template),
         "--top", os.path.join(CASES, "stand_in_top.sp"),
         "--sample-top", os.path.join(CASES, "stand_in_sample_top.sp"),
         "--search-ns", "80", "--final-ns", "100"],
        cwd=root, env=environment, capture_output=True, text=True)


def stand_in_root(tmp_path, post_text=None):
    root = tmp_path / "root"
    (root / "bench").mkdir(parents=True)
    post = root / "bench" / "bq_post.tcl"
    if post_text is None:
        shutil.copy(os.path.join(CASES, "stand_in_post.tcl"), post)
    else:
        post.write_text(post_text)
    return root


@pytest.mark.parametrize("post", ["stand_in", "project"])
def test_command_end_to_end(tmp_path, post):
    if post == "project":
        if not os.path.isfile(POST):
            pytest.skip("bench/bq_post.tcl is not in the tree yet")
        root = ROOT
    else:
        root = stand_in_root(tmp_path)
    run_dir = tmp_path / "run"

    completed = run_command(root, run_dir, "stand_in_template.sp")
    assert completed.returncode == 0, completed.stderr

    figures = dict(line.split(" = ")
                   for line in completed.stdout.splitlines())
    assert sorted(figures) == ["code", "freq_error_pct", "freq_mhz",
                               "in_range", "iq_phase_deg", "quad_error_deg",
                               "search_runs"]
    assert figures["code"] == "14"
    assert figures["in_range"] == "1"
    assert 2 <= int(figures["search_runs"]) <= 6
    assert float(figures["freq_mhz"]) == pytest.approx(499.1, abs=0.3)
    assert float(figures["freq_error_pct"]) == pytest.approx(
        100 * (float(figures["freq_mhz"]) - 500) / 500, abs=1e-3)
    assert float(figures["quad_error_deg"]) < 1

    # Q lags I, so the signed phase is near +90 and matches the error
    assert float(figures["iq_phase_deg"]) == pytest.approx(90.0, abs=1.0)
    assert float(figures["quad_error_deg"]) == pytest.approx(
        abs(float(figures["iq_phase_deg"]) - 90.0), abs=1e-3)

    deck = (run_dir / "final_code_14.sp").read_text()
    assert "@" not in deck
    assert str(run_dir / "final_code_14.dat") in deck
    assert (run_dir / "search_code_15.sp").is_file()
    rows = (run_dir / "trim_table.csv").read_text().splitlines()
    assert rows[0] == "code,freq_mhz"
    assert len(rows) == 1 + int(figures["search_runs"])


@pytest.mark.parametrize("seed, top, other", [
    ("1", "stand_in_sample_top.sp", "stand_in_top.sp"),
    ("", "stand_in_top.sp", "stand_in_sample_top.sp"),
])
def test_command_takes_sample_top_only_with_seed(tmp_path, seed, top, other):
    root = stand_in_root(tmp_path)
    run_dir = tmp_path / "run"
    completed = run_command(root, run_dir, "stand_in_template.sp", seed)
    assert completed.returncode == 0, completed.stderr
    decks = list(run_dir.glob("*.sp"))
    assert decks
    for deck in decks:
        text = deck.read_text()
        assert f".include {os.path.join(CASES, top)}\n" in text
        assert os.path.join(CASES, other) not in text


def test_top_file_known_answers():
    assert top_file("", "nominal.sp", "sample.sp") == "nominal.sp"
    assert top_file("17", "nominal.sp", "sample.sp") == "sample.sp"
    assert top_file("17", "nominal.sp", "") == "nominal.sp"
    assert top_file("", "nominal.sp", "") == "nominal.sp"


def test_top_file_garbled_seed_fails():
    with pytest.raises(BenchError, match="not a whole number"):
        top_file("seven", "nominal.sp", "sample.sp")


@pytest.mark.parametrize("template, post_text, messages", [
    ("garbled_template.sp", None,
     ["ngspice exited", "search_code_15.sp", "search_code_15.log"]),
    ("no_wave_template.sp", None,
     ["no waveform", "search_code_15.sp", "search_code_15.log"]),
    ("stand_in_template.sp", "exit 1",
     ["post measurement exited", "search_code_15.sp", "search_code_15.log"]),
    ("stand_in_template.sp", "puts {freq_mhz = 1}",
     ["not monotonic"]),
])
def test_command_failure_exits_non_zero(tmp_path, template, post_text,
                                        messages):
    root = stand_in_root(tmp_path, post_text)
    completed = run_command(root, tmp_path / "run", template)
    assert completed.returncode == 1
    for message in messages:
        assert message in completed.stderr
    assert " = " not in completed.stdout
