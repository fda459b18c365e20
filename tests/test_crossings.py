"""Crossing summary checks"""

import pytest

import crossings

LIMITS = """\
[[spec]]
name = "ota_gain"
figure = "ota_loop.dc_gain_db"
min = 66

[[spec]]
name = "ota_pm"
figure = "ota_loop.pm_deg"
min = 55

[[spec]]
name = "pd_current"
figure = "adc_pd.iavdd_ua"
max = 5.0
corners = ["ff_hot"]

[[spec]]
name = "loose"
figure = "noise.total_uv"
max = 400

[[spec]]
name = "tight"
figure = "noise.total_uv"
max = 300

[[spec]]
name = "stretch"
figure = "noise.total_uv"
max = 100
stretch = true
"""

OTA = "dc_gain_db = 78.8568\npm_deg = 66.3189\ncm_pm_deg = 54.9\npm_deg_hold = 70\n"
CONFIG = """\
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {dvdd = 1.08}
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "ota_loop_ff_hot_low.txt").write_text(OTA)
    (tmp_path / "ota_loop_ff_hot_low.cpu").write_text("Command exited with non-zero status 0\n100.5 2.5 110.0\n")
    return tmp_path


def run_main(folder, *runs):
    return crossings.main(["--folder", str(folder), "--limits", str(folder / "limits.toml"),
                           "--config", str(folder / "crossings.toml"), *runs])


# limits
def test_tightest_binding_row_wins_in_either_order(folder):
    limits = crossings.read_limits(folder / "limits.toml")
    assert limits["noise.total_uv"] == (None, 300)
    swapped = LIMITS.replace("max = 400", "max = 999").replace("max = 300", "max = 400").replace("max = 999", "max = 300")
    (folder / "swapped.toml").write_text(swapped)
    assert crossings.read_limits(folder / "swapped.toml")["noise.total_uv"] == (None, 300)
    assert limits["ota_loop.dc_gain_db"] == (66, None)
    assert limits["adc_pd.iavdd_ua"] == (None, 5.0)
    assert limits["sw_boot.vmax_terminal_v"] == (None, 1.32)


def test_missing_or_garbled_limits_fail(folder):
    with pytest.raises(crossings.SummaryError):
        crossings.read_limits(folder / "absent.toml")
    (folder / "garbled.toml").write_text("[[spec]\nfigure = 'x'\n")
    with pytest.raises(crossings.SummaryError):
        crossings.read_limits(folder / "garbled.toml")


@pytest.mark.parametrize("value, limit, status", [
    (66.0, (66, None), "met"),
    (65.9, (66, None), "MISS"),
    (5.1, (None, 5.0), "MISS"),
    (4.9, (None, 5.0), "met"),
    (-6.0, (None, 5.0), "met"),
    (0.5, (None, None), "-"),
])
def test_judge_both_bounds(value, limit, status):
    assert crossings.judge(value, limit) == status


# figures
def test_parse_reads_known_values():
    figures = crossings.parse_figures("iavdd_ua = 2.22254E-05\nvmax_terminal_v = 1.364\n")
    assert figures == {"iavdd_ua": 2.22254e-05, "vmax_terminal_v": 1.364}


@pytest.mark.parametrize("line", ["pm_deg = nan", "pm_deg = 66 deg", "pm_deg: 66", "Error: pm_deg = 66", "pm_deg ="])
def test_parse_refuses_garbled_line(line):
    with pytest.raises(crossings.SummaryError):
        crossings.parse_figures(f"dc_gain_db = 70\n{line}\n")


def test_cpu_time_adds_user_and_system(folder):
    assert crossings.cpu_seconds(folder / "ota_loop_ff_hot_low.cpu") == pytest.approx(103.0)
    assert crossings.cpu_seconds(folder / "absent.cpu") is None


# summary
def test_summary_judges_each_main_figure(folder):
    limits = crossings.read_limits(folder / "limits.toml")
    rows, failures = crossings.summarize(folder, [("ota_loop", "ff_hot_low")], limits)
    assert failures == []
    status = {row[2]: row[5] for row in rows}
    assert status == {"dc_gain_db": "met", "pm_deg": "met", "cm_pm_deg": "-"}
    assert all(row[6] == "103.0" for row in rows)


def test_missing_run_fails_with_its_log_line(folder, capsys):
    run = folder / "adc_pd_ff_hot_low.run" / "spec" / "adc_pd" / "ff_hot_low"
    run.mkdir(parents=True)
    (run / "command.log").write_text("starting\nERROR: timestep too small at 2.1e-06\nstopped\n")
    assert run_main(folder, "ota_loop:ff_hot_low", "adc_pd:ff_hot_low") == 1
    output = capsys.readouterr().out
    assert "failed: adc_pd at ff_hot_low: no figures: ERROR: timestep too small at 2.1e-06" in output
    assert "2 runs, 1 failed, 0 figures miss their limits" in output


def test_time_out_is_named_before_the_warnings(folder, capsys):
    run = folder / "ota_loop_ff_hot_low.run" / "spec" / "ota_loop" / "ff_hot_low"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Warning: True gmin stepping failed\nNote: Starting source stepping\n")
    (folder / "ota_loop_ff_hot_low.txt").unlink()
    (folder / "ota_loop_ff_hot_low.log").write_text(
        "ota_loop ff_hot_low: ngspice had not finished after 30 minutes\nNot a sign-off.\n")
    assert run_main(folder, "ota_loop:ff_hot_low") == 1
    assert "no figures: ota_loop ff_hot_low: ngspice had not finished after 30 minutes" in capsys.readouterr().out


def test_rows_of_a_second_file_count(folder):
    (folder / "own.toml").write_text('[[spec]]\nname = "averaging_fraction"\nfigure = "noise.averaging_fraction"\n'
                                     'max = 0.0625\n')
    limits = crossings.read_limits(folder / "limits.toml", folder / "own.toml")
    assert limits["noise.averaging_fraction"] == (None, 0.0625)
    assert limits["ota_loop.dc_gain_db"] == (66, None)


def test_missing_main_figure_fails(folder, capsys):
    (folder / "ota_loop_ff_hot_low.txt").write_text("dc_gain_db = 70\npm_deg = 60\n")
    assert run_main(folder, "ota_loop:ff_hot_low") == 1
    assert "no figure cm_pm_deg" in capsys.readouterr().out


def test_miss_is_listed_but_does_not_fail(folder, capsys):
    (folder / "ota_loop_ff_hot_low.txt").write_text("dc_gain_db = 60\npm_deg = 60\ncm_pm_deg = 60\n")
    assert run_main(folder, "ota_loop:ff_hot_low") == 0
    output = capsys.readouterr().out
    assert "miss: ota_loop.dc_gain_db at ff_hot_low is 60, limit >= 66" in output
    assert "ff_hot_low: ff, AVDD 1.08 V, DVDD 1.08 V, 105 C, res/cap/hbt bcs/bcs/bcs" in output


def test_unknown_bench_is_refused(folder):
    assert run_main(folder, "adc_dc:ff_hot_low") == 2
    assert run_main(folder, "ota_loop") == 2
