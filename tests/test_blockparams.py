# Model parameters from block simulations

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import adc_dc  # noqa: E402
import adcmeas  # noqa: E402
import blockparams  # noqa: E402
from spicetext import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blockparams"


def test_figures_read_names_and_numbers():
    found = blockparams.figures("ratio = 0.499185\nratio_error_pct = 0.16\nvdd#branch  -3e-4\n")
    assert found == {"ratio": [0.499185], "ratio_error_pct": [0.16]}
    assert blockparams.pick(found, "ratio", "halving") == 0.499185


@pytest.mark.parametrize("text", ["ratio = half\n", "ratio = nan\n", "ratio = inf\n"])
def test_figures_refuse_garbled_values(text):
    with pytest.raises(blockparams.BlockError):
        blockparams.figures(text)


def test_pick_fails_on_a_missing_or_doubled_figure():
    with pytest.raises(blockparams.BlockError, match="printed no vos_az_mv"):
        blockparams.pick({"vos_raw_mv": [1.0]}, "vos_az_mv", "ota_offset")
    found = blockparams.figures("cross_hz = 1.4e6\ncross_hz = 2.9e7\n")
    assert found["cross_hz"] == [1.4e6, 2.9e7]
    with pytest.raises(blockparams.BlockError, match="2 times"):
        blockparams.pick(found, "cross_hz", "ota_loop")


def test_summing_capacitance_adds_the_capacitors_on_sp():
    netlist = (CASES / "extracted_core.spice").read_text()
    assert blockparams.summing_capacitance(netlist) == pytest.approx(22.65e-15 + 0.75e-15 + 1.5e-12)


def test_summing_capacitance_needs_the_integrator():
    with pytest.raises(NetlistError):
        blockparams.summing_capacitance(".subckt ota a b\n.ends\n")


@pytest.mark.parametrize("text, value", [("2.26526e-14", 2.26526e-14), ("1.5p", 1.5e-12), ("3meg", 3e6),
                                         ("10f", 1e-14)])
def test_spice_values(text, value):
    assert blockparams.spice_value(text) == pytest.approx(value)


def test_flat_names_follow_an_extracted_core():
    extracted = (CASES / "extracted_core.spice").read_text()
    schematic = ".subckt integrator sp sm\nxota sp sm ota\nxcmfb sp sm cmfb\n.ends\n"
    line = ".nodeset v(xint.xota.tail)={guess30} v(xint.xcmfb.sense)={guess16} v(xint.sp)={guess12}"
    assert blockparams.flat_names(line, extracted) == (
        ".nodeset v(xint.xota_tail)={guess30} v(xint.xcmfb_sense)={guess16} v(xint.sp)={guess12}")
    boot = "vboot_sref_p boot_sref_p xint.xsref_p.bottom {vdd}"
    assert blockparams.flat_names(boot, extracted) == "vboot_sref_p boot_sref_p xint.xsref_p_bottom {vdd}"
    assert blockparams.flat_names(line, schematic) == line


def test_settling_error_of_one_time_constant():
    window = 83.333e-9
    assert blockparams.settling_error(1 / (2 * math.pi * window), window) == pytest.approx(math.exp(-1))
    assert blockparams.settling_error(2 / (2 * math.pi * window), window) == pytest.approx(math.exp(-2))
    with pytest.raises(blockparams.BlockError):
        blockparams.settling_error(-1e6)


def test_block_deck_replaces_one_line_and_fails_on_a_missing_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator sp sm\nxota sp sm ota\n.ends\n")
    text = blockparams.block_deck("ota_loop.sp", "header.spice", str(netlist), blockparams.LOOP_INTEGRATE)
    assert "  foreach config integrate\n" in text
    assert "foreach config integrate hold" not in text
    assert text.splitlines()[:3] == ["* ota_loop.sp for the model", ".include header.spice", f".include {netlist}"]
    with pytest.raises(blockparams.BlockError, match="0 times"):
        blockparams.block_deck("halving.sp", "header.spice", str(netlist), blockparams.LOOP_INTEGRATE)


def test_model_difference_takes_the_largest_in_either_order():
    assert adc_dc.model_difference([10, 500, 900], [11, 497, 900]) == 3
    assert adc_dc.model_difference([11, 497, 900], [10, 500, 900]) == 3
    assert adc_dc.model_difference([10, 500], [10, 500]) == 0
    with pytest.raises(adcmeas.MeasurementError):
        adc_dc.model_difference([10, 500], [10])
    with pytest.raises(adcmeas.MeasurementError):
        adc_dc.model_difference([], [])


def test_datasheet_reads_the_noise_shares(tmp_path):
    import datasheet_plots

    log = tmp_path / "command.log"
    log.write_text("noise: running the integrate deck\nshare_ota_uv = 151.20\nshare_strobe_uv = 80.5\n"
                   "comparator_uv = 47.10\ntotal_uv = 273.50\n")
    assert datasheet_plots.noise_shares(log) == {"ota": 151.2, "strobe": 80.5, "comparator": 47.1}
    log.write_text("noise: ngspice failed on the integrate deck\n")
    with pytest.raises(ValueError):
        datasheet_plots.noise_shares(log)


def test_noise_header_sets_105_c_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n")
    path = blockparams.noise_header(header, tmp_path)
    assert Path(path).read_text() == ".lib models.lib mos_ss\n.temp 105\n.param vdd=1.08\n"
    header.write_text(".lib models.lib mos_ss\n.param vdd=1.08\n")
    with pytest.raises(blockparams.BlockError):
        blockparams.noise_header(header, tmp_path)


def test_datasheet_finds_the_noise_log_of_each_corner(tmp_path):
    import datasheet_plots

    for folder in ("tt_temp_105", "ss_cold_temp_105", "ff_hot"):
        (tmp_path / "spec" / "noise" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "noise" / folder / "command.log").write_text("share_ota_uv = 1\n")
    assert datasheet_plots.noise_log(tmp_path, "tt").parent.name == "tt_temp_105"
    assert datasheet_plots.noise_log(tmp_path, "ff_hot").parent.name == "ff_hot"
    with pytest.raises(FileNotFoundError):
        datasheet_plots.noise_log(tmp_path, "ff_cold")


def test_nominal_header_drops_the_mismatch_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold sample 1\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
                      ".lib /kit/cornerRES.lib res_wcs_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n.temp -40\n")
    path = blockparams.nominal_header(header, tmp_path)
    assert Path(path).read_text().splitlines()[1:4] == [
        ".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerRES.lib res_wcs", ".lib /kit/cornerDIO.lib dio_ss"]
    assert "mismatch" not in Path(path).read_text()


def test_nominal_header_keeps_a_plain_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n")
    assert blockparams.nominal_header(header, tmp_path) == str(header)
