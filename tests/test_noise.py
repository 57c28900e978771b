import numpy as np
import pytest

from measure.noise import Breakdown, estimate, integrate, main, netlist_paths, window_weight
from measure.table import MeasureError

FREQ = np.logspace(0, 9, 1801)
WINDOW = 100e-6

UPSTREAM = "onoise.m.xdut.xslice.xota.xminp.msky130_fd_pr__nfet_01v8_lvt"
DETECTOR = "onoise_rdet"
FOLLOWER_S = "onoise.m.xdut.xslice.xsf_s.xmf.msky130_fd_pr__nfet_01v8_lvt"
MIRROR_S = "onoise.m.xdut.xbias.xmsfs.msky130_fd_pr__pfet_01v8"
FOLLOWER_R = "onoise.m.xdut.xslice.xsf_r.xmf.msky130_fd_pr__nfet_01v8_lvt"
TRACK = "onoise.m.xdut.xslice.xcds.xmtn.msky130_fd_pr__nfet_01v8_lvt"
TRACK_RESISTOR = "onoise_r.xdut.xslice.xcds.xrtr.rbody"
BIAS = "onoise.m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8"
CLAMP_S = "onoise.m.xdut.xslice.xcds.xmcs.msky130_fd_pr__nfet_01v8"
BAND_S = "onoise_r.xdut.xslice.xcds.xrbs.rbody"


# The track path and the bias mirror outputs as the schematics name them, and as an extraction numbers them with the
# track resistor drawn in two pieces.
SCHEMATIC = """.subckt ctia_cds vdda vss vo vref hold_r hold_s samp_r samp_s samp_sb track_ref clamp
XRtr vref track_r vss sky130_fd_pr__res_high_po w=0.35 l=149
XMtn track_r track_ref hold_r vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMcr hold_r clamp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4
XCr1 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends ctia_cds
.subckt ctia_bias vdda vss bias_en bias_enb ib_ota ib_out ib_sf_r ib_sf_s
XMsfr ib_sf_r vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 m=2
XMsfs ib_sf_s vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 m=2
XMota ib_ota vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 m=2
.ends ctia_bias
"""
EXTRACTED = """.subckt ctia_cds vdda vss vo vref hold_r hold_s samp_r samp_s samp_sb track_ref clamp
X0 vss clamp hold_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
X1 hold_r vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X2 net_1 vref vss sky130_fd_pr__res_high_po_0p35 l=74.5
X3 track_r net_1 vss sky130_fd_pr__res_high_po_0p35 l=74.5
X4 track_r track_ref hold_r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 hold_r track_r 1.8e-16
.ends
.subckt ctia_bias vdda vss bias_en bias_enb ib_ota ib_out ib_sf_r ib_sf_s
X0 ib_sf_s vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4
X1 vdda vbp ib_sf_r vdda sky130_fd_pr__pfet_01v8 w=4 l=4
X2 ib_sf_s vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4
X3 ib_sf_r vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4
.ends
"""


def schematic_paths(folder):
    netlist = folder / "schematic.spice"
    netlist.write_text(SCHEMATIC)
    return netlist_paths(netlist)


def white(level, corner):
    return np.where(FREQ < corner, level, 0.0)


def write_run(path, devices, level=0.76, target=0.76, generators=True, total=None):
    """A wrdata file as the noise testbench writes it, with each device's generators beside its share."""
    columns = {"frequency": FREQ, "inoise_spectrum": FREQ * 0}
    for name, density in devices.items():
        columns[name] = density
        if generators:
            columns[name + ".id"] = density / np.sqrt(2)
            columns[name + ".1overf"] = density / np.sqrt(2)
    columns["onoise_spectrum"] = total if total is not None else np.sqrt(
        sum(density ** 2 for density in devices.values()))
    columns["level"] = FREQ * 0 + level
    columns["target"] = FREQ * 0 + target
    names = ["frequency"] + list(columns)
    rows = np.column_stack([FREQ] + list(columns.values()))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


def test_window_weight_integrates_exactly():
    top = 12345.6
    expected = 2 * top - np.sin(2 * np.pi * top * WINDOW) / (np.pi * WINDOW)
    assert window_weight(0.0, top, WINDOW) == pytest.approx(expected, rel=1e-12)
    assert window_weight(0.0, 1.0 / WINDOW, WINDOW) == pytest.approx(2.0 / WINDOW, rel=1e-12)


def test_white_noise_counts_twice_with_two_samples():
    density = white(1e-7, 1e6)
    assert integrate(FREQ, density, WINDOW) == pytest.approx(2 * 1e-14 * 1e6, rel=0.01)
    assert integrate(FREQ, density) == pytest.approx(1e-14 * 1e6, rel=0.01)


def test_integrated_current_noise_grows_with_the_window():
    # vo = (1/C) * integral of white current noise gives a/f^2, whose increment over T has 2 pi^2 a T
    a = 1e-12
    for window in (50e-6, 100e-6):
        assert integrate(FREQ, np.sqrt(a) / FREQ, window) == pytest.approx(2 * np.pi ** 2 * a * window, rel=0.02)


def test_two_samples_cancel_slow_noise():
    slow = np.sqrt(1e-10 / FREQ) * (FREQ < 10.0)
    assert integrate(FREQ, slow, WINDOW) < 1e-4 * integrate(FREQ, slow)


def test_unsorted_frequencies_fail():
    with pytest.raises(MeasureError):
        integrate([1.0, 3.0, 2.0], [1.0, 1.0, 1.0])


def paths_of(tmp_path):
    amplifier, detector, band = white(1e-7, 1e6), np.sqrt(1e-12) / FREQ, white(3e-8, 1e6)
    follower_s, follower_r, track = white(3e-8, 1e6), white(2e-8, 1e6), white(1e-8, 1e6)
    mirror, bias, frozen = white(1e-8, 1e5), white(5e-9, 1e6), white(2e-7, 1e5)
    floating_s, floating_r, clamp, residue = white(4e-8, 1e6), white(3e-8, 1e6), np.sqrt(1e-12) / FREQ, white(6e-9, 1e6)
    open_run = Breakdown(write_run(tmp_path / "open.txt", {
        UPSTREAM: amplifier, DETECTOR: detector, BAND_S: band, FOLLOWER_S: follower_s, MIRROR_S: mirror,
        FOLLOWER_R: follower_r, TRACK: track, BIAS: bias}))
    reset_run = Breakdown(write_run(tmp_path / "reset.txt", {}, total=frozen, generators=False))
    convert_on = Breakdown(write_run(tmp_path / "convert_on.txt", {
        FOLLOWER_S: floating_s, MIRROR_S: mirror, FOLLOWER_R: floating_r, CLAMP_S: clamp}))
    convert_off = Breakdown(write_run(tmp_path / "convert_off.txt", {
        FOLLOWER_S: floating_s, MIRROR_S: mirror, FOLLOWER_R: follower_r, TRACK: track, BIAS: residue,
        CLAMP_S: clamp}))
    return estimate(open_run, reset_run, convert_on, convert_off, WINDOW, schematic_paths(tmp_path))


def test_each_path_takes_its_own_weighting(tmp_path):
    paths = paths_of(tmp_path)
    detector = 2 * np.pi ** 2 * 1e-12 * WINDOW
    upstream = 1e-8 + 9e-16 * 1e6 + 25e-18 * 1e6
    followers_on = (16e-16 + 1e-16 * 0.1) * 1e6 + 9e-16 * 1e6
    followers_off = (16e-16 + 1e-16 * 0.1) * 1e6 + 4e-16 * 1e6
    assert paths["upstream_on"] == pytest.approx(2 * upstream + detector, rel=0.02)
    assert paths["cds_on"] == pytest.approx(2 * upstream + detector + followers_on, rel=0.02)
    off = 4e-14 * 1e5 + detector + upstream + followers_off + 1e-16 * 1e6 + 36e-18 * 1e6
    assert paths["cds_off"] == pytest.approx(off, rel=0.02)


def test_followers_come_from_the_floating_holds(tmp_path):
    paths = paths_of(tmp_path)
    assert paths["follower_s_on"] == pytest.approx((16e-16 + 1e-16 * 0.1) * 1e6, rel=0.02)
    assert paths["follower_s_off"] == pytest.approx(paths["follower_s_on"])
    assert paths["follower_r_on"] == pytest.approx(9e-16 * 1e6, rel=0.02)
    assert paths["follower_r_off"] == pytest.approx(4e-16 * 1e6, rel=0.02)


def test_hold_leakage_is_left_out_at_conversion(tmp_path):
    paths = paths_of(tmp_path)
    assert paths["shared_on"] == 0.0
    assert paths["shared_off"] == pytest.approx(36e-18 * 1e6, rel=0.02)


def test_track_switch_counts_only_without_cds(tmp_path):
    paths = paths_of(tmp_path)
    assert paths["track_off"] == pytest.approx(1e-16 * 1e6, rel=0.02)
    assert "track_on" not in paths
    assert paths["cds_on"] == pytest.approx(paths["upstream_on"] + paths["follower_s_on"] + paths["follower_r_on"]
                                            + paths["shared_on"])


def test_track_resistor_counts_only_without_cds(tmp_path):
    amplifier, track = white(1e-7, 1e6), white(1e-8, 1e6)
    open_run = Breakdown(write_run(tmp_path / "open.txt", {UPSTREAM: amplifier, TRACK_RESISTOR: track}))
    reset_run = Breakdown(write_run(tmp_path / "reset.txt", {}, total=white(2e-7, 1e5), generators=False))
    convert_on = Breakdown(write_run(tmp_path / "convert_on.txt", {UPSTREAM: white(1e-12, 1e6)}))
    convert_off = Breakdown(write_run(tmp_path / "convert_off.txt", {TRACK_RESISTOR: track}))
    paths = estimate(open_run, reset_run, convert_on, convert_off, WINDOW, schematic_paths(tmp_path))
    assert paths["track_off"] == pytest.approx(1e-16 * 1e6, rel=0.02)
    assert paths["cds_on"] == pytest.approx(paths["upstream_on"] + paths["shared_on"], rel=1e-9)


def test_extracted_devices_are_sorted_by_their_nets(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED)
    paths = netlist_paths(netlist)
    assert set(paths.track) == {".xls_tr.", ".xcds.x2.", ".xcds.x3.", ".xcds.x4."}
    assert set(paths.follower_s) == {".xsf_s.", ".xbias.x0.", ".xbias.x2."}
    assert set(paths.follower_r) == {".xsf_r.", ".xbias.x1.", ".xbias.x3."}
    assert schematic_paths(tmp_path).track == (".xls_tr.", ".xcds.xrtr.", ".xcds.xmtn.")


def test_a_netlist_without_the_track_path_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.replace("track_r", "other"))
    with pytest.raises(MeasureError, match="track"):
        netlist_paths(netlist)
    netlist.unlink()
    with pytest.raises(MeasureError, match="missing"):
        netlist_paths(netlist)


def test_shares_that_miss_the_total_fail(tmp_path):
    path = write_run(tmp_path / "open.txt", {UPSTREAM: white(1e-7, 1e6)}, total=white(2e-7, 1e6))
    with pytest.raises(MeasureError, match="differ from the total"):
        Breakdown(path)


def test_level_off_target_fails(tmp_path):
    with pytest.raises(MeasureError, match="servo"):
        Breakdown(write_run(tmp_path / "open.txt", {UPSTREAM: white(1e-7, 1e6)}, level=1.07, target=1.05))


def write_folder(folder, scale):
    (folder / "cells.spice").write_text(SCHEMATIC)
    for capacitance in (2, 4, 6, 8):
        amplifier = white(scale * 1e-7 * 2 / capacitance, 1e6)
        write_run(folder / f"noise_open_{capacitance}p.txt",
                  {UPSTREAM: amplifier, FOLLOWER_S: white(1e-7, 1e6), FOLLOWER_R: white(1e-7, 1e6)})
        write_run(folder / f"noise_reset_{capacitance}p.txt", {}, total=white(1e-7, 1e5), generators=False)
    for mode in ("on", "off"):
        write_run(folder / f"noise_convert_{mode}.txt", {FOLLOWER_S: white(3e-8, 1e6), FOLLOWER_R: white(3e-8, 1e6)})


def test_main_prints_every_range_in_both_modes(tmp_path, capsys):
    write_folder(tmp_path, 1.0)
    main(["noise", str(tmp_path), "100e-6"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for capacitance in (2, 4, 6, 8):
        assert f"cds_on_{capacitance}p_uv" in printed and f"cds_off_{capacitance}p_uv" in printed
    assert float(printed["cds_on_2p_uv"]) > float(printed["cds_on_8p_uv"])
    assert printed["cds_uvrms"] == printed["cds_on_2p_uv"]
    assert float(printed["cds_on_2p_uv"]) == pytest.approx(np.sqrt(2 * 1e-14 * 1e6 + 2 * 9e-16 * 1e6) * 1e6, rel=0.02)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        main(["noise", str(tmp_path), "100e-6"])
    write_folder(tmp_path, 1.0)
    (tmp_path / "noise_open_4p.txt").write_text("frequency onoise_spectrum level target\n1 x 0.76 0.76\n")
    with pytest.raises(MeasureError):
        main(["noise", str(tmp_path), "100e-6"])
    write_folder(tmp_path, 1.0)
    (tmp_path / "noise_reset_8p.txt").unlink()
    with pytest.raises(MeasureError):
        main(["noise", str(tmp_path), "100e-6"])
    write_folder(tmp_path, 1.0)
    (tmp_path / "noise_convert_off.txt").unlink()
    with pytest.raises(MeasureError):
        main(["noise", str(tmp_path), "100e-6"])
