import math
import random

import pytest

from measure.psrr import FLOOR_UV, Read, read_run, rejection, sweep
from measure.table import MeasureError

AMPLITUDE = 0.01
WINDOW = 100e-6


def read(freq, lag, cds_uv, ripple_a=0.0, ripple_d=0.0):
    amplitude = ripple_a or ripple_d
    reset = 1e3 * amplitude * math.sin(math.radians(lag))
    signal = 1e3 * amplitude * math.sin(math.radians(lag) + 2 * math.pi * freq * WINDOW)
    return Read(freq, lag, ripple_a, ripple_d, cds_uv, reset, signal)


def test_rejection_of_a_known_change():
    in_phase, quadrature, decibels, floor = rejection(100.0, 400.0, -300.0, AMPLITUDE)
    assert (in_phase, quadrature, floor) == (300.0, -400.0, False)
    assert decibels == pytest.approx(20 * math.log10(20e3 / 500.0))
    assert rejection(0.0, 2000.0, 0.0, AMPLITUDE)[2] == pytest.approx(20.0)


def test_change_under_the_floor_is_a_bound():
    for peak in (50.0, 50.3):
        decibels, floor = rejection(50.0, peak, 50.2, AMPLITUDE)[2:]
        assert floor and decibels == pytest.approx(20 * math.log10(20e3 / FLOOR_UV))
    assert rejection(50.0, 52.0, 50.0, AMPLITUDE)[2:] == (pytest.approx(20 * math.log10(20e3 / 2.0)), False)


def test_no_ripple_fails():
    with pytest.raises(MeasureError):
        rejection(50.0, 400.0, 50.0, 0.0)


def test_sweep_pairs_the_reads_in_any_order():
    reads = [read(105e3, 0, 120.0), read(105e3, 90, 520.0, ripple_a=AMPLITUDE),
             read(105e3, 0, -880.0, ripple_a=AMPLITUDE), read(1e3, 90, 150.0, ripple_a=AMPLITUDE),
             read(1e3, 0, 160.0, ripple_a=AMPLITUDE), read(105e3, 90, 130.0, ripple_d=AMPLITUDE),
             read(105e3, 0, 110.0, ripple_d=AMPLITUDE)]
    for seed in range(3):
        random.Random(seed).shuffle(reads)
        vdda = sweep(reads, "a", AMPLITUDE, WINDOW)
        assert [row[0] for row in vdda] == [1e3, 105e3]
        assert vdda[1][1:3] == (pytest.approx(400.0), pytest.approx(-1000.0))
        assert vdda[1][3:] == (pytest.approx(20 * math.log10(20e3 / math.hypot(400, 1000))), False)
        assert vdda[0][1:3] == (pytest.approx(30.0), pytest.approx(40.0))
        vddd = sweep(reads, "d", AMPLITUDE, WINDOW)
        assert len(vddd) == 1 and vddd[0][1:3] == (pytest.approx(10.0), pytest.approx(-10.0))


def test_sweep_fails_without_a_reference_or_a_lag():
    with pytest.raises(MeasureError):
        sweep([read(105e3, 90, 520.0, ripple_a=AMPLITUDE), read(105e3, 0, -880.0, ripple_a=AMPLITUDE)], "a",
              AMPLITUDE, WINDOW)
    with pytest.raises(MeasureError):
        sweep([read(105e3, 0, 120.0), read(105e3, 90, 520.0, ripple_a=AMPLITUDE)], "a", AMPLITUDE, WINDOW)


def test_sweep_fails_on_a_misplaced_sine():
    late = read(105e3, 90, 520.0, ripple_a=AMPLITUDE)
    late = Read(late.freq, late.lag, late.ripple_a, late.ripple_d, late.cds_uv, 0.0, 0.0)
    with pytest.raises(MeasureError):
        sweep([read(105e3, 0, 120.0), late, read(105e3, 0, -880.0, ripple_a=AMPLITUDE)], "a", AMPLITUDE, WINDOW)


def write_run(folder, log):
    folder.mkdir()
    (folder / "run.sp").write_text("* run at tt\n.param vdd=1.8\n.param freq=105000.0\n.param lag=90.0\n"
                                   ".param ripple_a=0.01\n.param ripple_d = 0\n.param tint = 100\n")
    (folder / "run.log").write_text(log)


def test_read_run(tmp_path):
    write_run(tmp_path / "good", "cds_uv = 5.139000000e+02\nripple_reset_mv = 1.0000000000e+01\n"
                                 "ripple_signal_mv = -9.999999000e+00\n")
    assert read_run(tmp_path / "good") == Read(105e3, 90.0, 0.01, 0.0, 513.9, 10.0, -9.999999)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(tmp_path / "absent")
    write_run(tmp_path / "garbled", "cds_uv = nan\nripple_reset_mv = 10\nripple_signal_mv = -10\n")
    with pytest.raises(MeasureError):
        read_run(tmp_path / "garbled")
    write_run(tmp_path / "short", "ripple_reset_mv = 10\n")
    with pytest.raises(MeasureError):
        read_run(tmp_path / "short")
