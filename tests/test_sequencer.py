import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent / "sequencer" / "run.py"
spec = importlib.util.spec_from_file_location("sequencer_run", RUNNER)
sequencer_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_run)

read_log = sequencer_run.read_log
BenchError = sequencer_run.BenchError

FINISHED = """\
miss at 12500 ns: samp_s high while rst is not low
miss at 40500 ns: rst rose 0 ns from the fall of samp_s, less than a cycle
reads started: 355, signal samples: 321
failures = 2
reset_unknowns = 7
sequencer bench complete
tests/sequencer/ctia_seq_tb.sv:820: $finish called at 57878510000 (1ps)
"""


def test_known_log_gives_its_figures():
    assert read_log(FINISHED) == {"failures": 2, "reset_unknowns": 7}


def test_clean_log_reads_zero():
    text = "failures = 0\nreset_unknowns = 0\nsequencer bench complete\n"
    assert read_log(text) == {"failures": 0, "reset_unknowns": 0}


def test_missing_sentinel_fails():
    text = FINISHED.replace("sequencer bench complete\n", "")
    with pytest.raises(BenchError, match="did not run to its end"):
        read_log(text)


def test_time_limit_without_figures_fails():
    text = "miss: the bench ran past 100 ms of simulated time\n"
    with pytest.raises(BenchError):
        read_log(text)


def test_missing_figure_fails():
    text = FINISHED.replace("reset_unknowns = 7\n", "")
    with pytest.raises(BenchError, match="reset_unknowns"):
        read_log(text)


def test_garbled_figure_fails():
    text = FINISHED.replace("failures = 2", "failures = two")
    with pytest.raises(BenchError, match="unreadable"):
        read_log(text)


def test_figure_printed_twice_fails():
    text = FINISHED.replace("failures = 2\n", "failures = 2\nfailures = 0\n")
    with pytest.raises(BenchError, match="twice"):
        read_log(text)


def test_figure_after_sentinel_fails():
    text = FINISHED + "failures = 0\n"
    with pytest.raises(BenchError):
        read_log(text)


def test_miss_lines_must_match_the_count():
    text = FINISHED.replace("failures = 2", "failures = 0")
    with pytest.raises(BenchError, match="miss lines"):
        read_log(text)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        read_log("")
