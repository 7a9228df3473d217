import pytest

from schram import presets


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: tuning\nband800 = 9\nvctrl800 = 8.7e-01\nnoise line = here\nkvco800_mhz_v = 155.2\n")
    assert presets.figures(log) == {"band800": 9.0, "vctrl800": 0.87, "kvco800_mhz_v": 155.2}


@pytest.mark.parametrize("kvco, code", [(256.3, 17), (157.2, 26), (445.3, 7), (2000.0, 0), (40.0, 31)])
def test_gain_trim_follows_kvco_at_eight(kvco, code):
    row = presets.preset_row("tt", {"band800": 9.0, "vctrl800": 0.8, "kvco800_mhz_v": kvco, "band600": 21.0, "vctrl600": 0.79})
    assert row.split(",")[4] == str(code)


def test_garbled_kvco_fails():
    with pytest.raises(ValueError):
        presets.preset_row("tt", {"band800": 9.0, "vctrl800": 0.8, "kvco800_mhz_v": -256.3, "band600": 21.0, "vctrl600": 0.79})


def test_missing_tuning_figure_fails():
    with pytest.raises(SystemExit):
        presets.preset_row("tt", {"band800": 9.0, "vctrl800": 0.9})
    with pytest.raises(SystemExit):
        presets.preset_row("tt", {"band800": 9.0, "vctrl800": 0.9, "kvco800_mhz_v": 160.0, "band600": 21.0})


def test_preset_row_format():
    row = presets.preset_row("tt", {"band800": 9.0, "vctrl800": 0.9123, "kvco800_mhz_v": 160.04, "band600": 21.0, "vctrl600": 0.79254})
    assert row == "tt,9,0.9123,160.0,26,21,0.7925"
