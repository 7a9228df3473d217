import pytest

from schram import presets


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: tuning\nband800 = 9\nvctrl800 = 8.7e-01\nnoise line = here\nkvco800_mhz_v = 155.2\n")
    assert presets.figures(log) == {"band800": 9.0, "vctrl800": 0.87, "kvco800_mhz_v": 155.2}


@pytest.mark.parametrize("kvco, code", [(160.0, 4), (160.0 / 0.766, 1), (160.0 / 1.333, 7), (160.0 / 1.111, 5), (1000.0, 0)])
def test_gain_trim_normalises_kvco(kvco, code):
    assert presets.gtrim_for(kvco) == code


def test_missing_tuning_figure_fails():
    with pytest.raises(SystemExit):
        presets.preset_row("tt", {"band800": 9.0, "vctrl800": 0.9})


def test_preset_row_format():
    row = presets.preset_row("tt", {"band800": 9.0, "vctrl800": 0.9123, "kvco800_mhz_v": 160.04})
    assert row == "tt,9,0.9123,160.0,4"
