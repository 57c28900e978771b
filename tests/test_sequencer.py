import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent / "sequencer" / "run.py"
spec = importlib.util.spec_from_file_location("sequencer_run", RUNNER)
sequencer_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_run)

read_log = sequencer_run.read_log
BenchError = sequencer_run.BenchError
arguments = sequencer_run.arguments
compile_command = sequencer_run.compile_command
main = sequencer_run.main

FINISHED = """\
miss at 12500 ns: samp_s high while rst is not low
miss at 40500 ns: rst rose 0 ns from the fall of samp_s, less than a cycle
reads started: 355, signal samples: 321
channels = 1
failures = 2
reset_unknowns = 7
sequencer bench complete
tests/sequencer/ctia_seq_tb.sv:820: $finish called at 57878510000 (1ps)
"""


def test_known_log_gives_its_figures():
    assert read_log(FINISHED) == {"failures": 2, "reset_unknowns": 7}


def test_clean_log_reads_zero():
    text = "channels = 1\nfailures = 0\nreset_unknowns = 0\nsequencer bench complete\n"
    assert read_log(text) == {"failures": 0, "reset_unknowns": 0}


def test_two_channel_log_gives_its_figures():
    text = FINISHED.replace("channels = 1", "channels = 2")
    assert read_log(text, 2) == {"failures": 2, "reset_unknowns": 7}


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


# CHANNEL COUNT
def test_log_of_another_channel_count_fails():
    with pytest.raises(BenchError, match="ran 1 channels, not 2"):
        read_log(FINISHED, 2)
    with pytest.raises(BenchError, match="ran 2 channels, not 1"):
        read_log(FINISHED.replace("channels = 1", "channels = 2"))


def test_missing_channel_count_fails():
    with pytest.raises(BenchError, match="channels"):
        read_log(FINISHED.replace("channels = 1\n", ""))


def test_garbled_channel_count_fails():
    with pytest.raises(BenchError, match="unreadable"):
        read_log(FINISHED.replace("channels = 1", "channels = 2x"))


def test_one_channel_is_the_default():
    options = arguments(["run.py", "build/sequencer"])
    assert options.channels == 1
    assert str(options.build_folder) == "build/sequencer"


def test_two_channels_by_argument():
    options = arguments(["run.py", "build/sequencer_dual", "--channels", "2"])
    assert options.channels == 2


def test_compile_command_sets_the_parameter():
    one = compile_command("bench.vvp", 1)
    two = compile_command("bench.vvp", 2)
    assert one[one.index("-P") + 1] == "ctia_seq_tb.Channels=1"
    assert two[two.index("-P") + 1] == "ctia_seq_tb.Channels=2"
    assert [word for word in one if "Channels" not in word] == [word for word in two if "Channels" not in word]


@pytest.mark.parametrize("argv", [
    ["run.py"],
    ["run.py", "a", "b"],
    ["run.py", "build", "--channels", "3"],
    ["run.py", "build", "--channels", "0"],
    ["run.py", "build", "--channels", "two"],
    ["run.py", "build", "--channels"],
])
def test_bad_arguments_run_nothing(argv, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sequencer_run, "run", lambda *args: pytest.fail("the bench ran"))
    assert main(argv) == 2
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "build").exists()
