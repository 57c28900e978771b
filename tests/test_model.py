import math

import pytest

from measure import model
from measure.table import MeasureError

# PARAMETERS OF AN IDEAL CHANNEL
# Unit follower, no offset, leakage, droop or noise, so every read is I * tint / C.
IDEAL = {
    "vref": 0.75, "c_int_2p": 2e-12, "c_int_4p": 4e-12, "c_int_6p": 6e-12, "c_int_8p": 8e-12,
    "i_dark_2p": 0.0, "i_dark_4p": 0.0, "i_dark_6p": 0.0, "i_dark_8p": 0.0,
    "sf_gain": 1.0, "sf_level": 0.5, "vo_low": 0.1, "vo_high": 1.6, "droop_r": 0.0, "droop_s": 0.0,
    "v_off_on": 0.0, "q_off": 0.0,
    "sigma_on_2p": 0.0, "sigma_on_4p": 0.0, "sigma_on_6p": 0.0, "sigma_on_8p": 0.0,
    "sigma_off_2p": 0.0, "sigma_off_4p": 0.0, "sigma_off_6p": 0.0, "sigma_off_8p": 0.0,
}

# DECKS AND LOGS
def test_compose_puts_header_and_cells_after_the_title():
    text = model.compose("title line\n.include $ROOT/benches/x.inc\n.end\n", "/h.spice", "/c.spice")
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /c.spice"]
    assert lines[3] == f".include {model.ROOT}/benches/x.inc"


def test_deck_without_title_fails():
    with pytest.raises(MeasureError):
        model.compose("", "/h.spice", "/c.spice")


def test_figures_read_print_and_meas_lines():
    log = "dark_on_v = 1.130000e-05\nt_eor1              =  2.4504e-05\nrd_a = 0.7 at= 8e-06\nx = 1\nx = 2\n"
    found = model.figures(log)
    assert found["dark_on_v"] == pytest.approx(1.13e-5)
    assert found["t_eor1"] == pytest.approx(2.4504e-5)
    assert "rd_a" not in found
    assert found["x"] == 2


def test_missing_or_nan_figure_fails():
    with pytest.raises(MeasureError):
        model.need({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(MeasureError):
        model.need({"a": math.nan}, ["a"], "deck")


def test_bank_capacitance_twice_too_large_fails():
    found = {f"c_int_{c}p": c * 1e-12 for c in model.RANGES} | {f"i_dark_{c}p": 0.0 for c in model.RANGES}
    assert model.bank_parameters(found, "bank")["c_int_8p"] == pytest.approx(8e-12)
    found["c_int_2p"] = 4e-12
    with pytest.raises(MeasureError):
        model.bank_parameters(found, "bank")


# FIGURES
def test_agreement_takes_the_worst_point_in_either_order():
    transistors = [(2e-9 * step, 0.05 * step) for step in range(7)]
    early = [(current, output + (0.003 if index == 1 else 0.001 if index == 5 else 0.0))
             for index, (current, output) in enumerate(transistors)]
    late = [(current, output - (0.001 if index == 1 else 0.003 if index == 5 else 0.0))
            for index, (current, output) in enumerate(transistors)]
    assert model.agreement_percent(early, transistors) == pytest.approx(0.5)
    assert model.agreement_percent(late, transistors) == pytest.approx(0.5)


def test_agreement_of_unlike_sweeps_fails():
    transistors = [(0.0, 0.0), (2e-9, 0.1)]
    with pytest.raises(MeasureError):
        model.agreement_percent(transistors[:1], transistors)
    with pytest.raises(MeasureError):
        model.agreement_percent([(0.0, 0.0), (4e-9, 0.1)], transistors)


def test_dynamic_range():
    assert model.dynamic_range_db(0.6, 150e-6) == pytest.approx(72.04, abs=0.01)
    assert model.dynamic_range_db(0.6, 300e-6) == pytest.approx(72.04 - 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        model.dynamic_range_db(0.6, 0.0)


def test_model_output_must_finish_and_be_whole():
    assert model.parse_reads("read 0 0.1\nread 2e-9 0.2\ndone\n") == [(0.0, 0.1), (2e-9, 0.2)]
    with pytest.raises(MeasureError):
        model.parse_reads("read 0 0.1\n")
    with pytest.raises(MeasureError):
        model.parse_reads("read 0\ndone\n")
    with pytest.raises(MeasureError):
        model.parse_reads("done\n")


# THE MODEL IN ICARUS
def test_ideal_read_is_charge_over_capacitance(tmp_path):
    reads = model.run_model(tmp_path, IDEAL, *model.sweep_arguments([0.0, 6e-9, 12e-9]))
    assert [output for _, output in reads] == pytest.approx([0.0, 0.3, 0.6], abs=1e-6)


def test_range_and_mode_set_the_gain(tmp_path):
    (_, eight), = model.run_model(tmp_path, IDEAL, *model.sweep_arguments([48e-9], range_code=3, cds=0))
    (_, four), = model.run_model(tmp_path, IDEAL, *model.sweep_arguments([12e-9], range_code=1, cds=1, tint=200))
    assert eight == pytest.approx(0.6, abs=1e-6)
    assert four == pytest.approx(0.6, abs=1e-6)


def test_release_charge_counts_only_without_cds(tmp_path):
    parameters = dict(IDEAL, q_off=-20e-15)
    (_, on), = model.run_model(tmp_path, parameters, *model.sweep_arguments([0.0], cds=1))
    (_, off), = model.run_model(tmp_path, parameters, *model.sweep_arguments([0.0], cds=0))
    assert on == pytest.approx(0.0, abs=1e-9)
    assert off == pytest.approx(-0.010, abs=1e-9)


def test_dark_current_and_droop_add_to_a_dark_read(tmp_path):
    # 20 pA for 100 us on 2 pF is 1 mV; hold_r falling at 10 V/s over 123 us and hold_s over 23 us add 1 mV
    (_, dark), = model.run_model(tmp_path, dict(IDEAL, i_dark_2p=20e-12), *model.sweep_arguments([0.0]))
    (_, droop), = model.run_model(tmp_path, dict(IDEAL, droop_r=10.0, droop_s=10.0), *model.sweep_arguments([0.0]))
    assert dark == pytest.approx(0.001, abs=1e-8)
    assert droop == pytest.approx(0.001, abs=2e-5)


def test_seeded_noise_has_its_sigma_in_each_mode(tmp_path):
    parameters = dict(IDEAL, sigma_on_2p=1e-3, sigma_off_2p=2e-3)
    on = model.run_model(tmp_path, parameters, *model.sweep_arguments([0.0], reads=400, seeded_noise=True))
    off = model.run_model(tmp_path, parameters, *model.sweep_arguments([0.0], cds=0, reads=400, seeded_noise=True))
    spread = lambda reads: math.sqrt(sum(output ** 2 for _, output in reads) / len(reads))
    assert spread(on) == pytest.approx(1e-3, rel=0.1)
    assert spread(off) == pytest.approx(2e-3, rel=0.1)


def test_parameter_file_missing_a_name_fails(tmp_path):
    partial = {name: value for name, value in IDEAL.items() if name != "droop_s"}
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, partial, *model.sweep_arguments([0.0]))


def test_model_left_in_a_kept_folder_is_compiled_again(tmp_path):
    (tmp_path / "ctia_model_tb.vvp").write_text("left from an earlier run\n")
    reads = model.run_model(tmp_path, IDEAL, *model.sweep_arguments([12e-9]))
    assert reads[0][1] == pytest.approx(0.6, abs=1e-6)


def test_cosim_image_is_linked_under_a_lower_case_name(tmp_path):
    image = tmp_path / "Build" / "Seq.vvp"
    image.parent.mkdir()
    image.write_text("image\n")
    work = tmp_path / "run"
    work.mkdir()
    deck = f'title\n.model seq d_cosim simulation="ivlng" sim_args=["{image}"]\n.end\n'
    linked = model.link_cosim(deck, work)
    assert 'sim_args=["./cosim0.vvp"]' in linked
    assert (work / "cosim0.vvp").resolve() == image.resolve()


def test_missing_cosim_image_fails(tmp_path):
    deck = f'title\n.model seq d_cosim simulation="ivlng" sim_args=["{tmp_path}/none.vvp"]\n.end\n'
    with pytest.raises(MeasureError):
        model.link_cosim(deck, tmp_path)
