import pytest

from schram import presets


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: tuning\nband800 = 9\nvctrl800 = 8.7e-01\nnoise line = here\nkvco800_mhz_v = 155.2\n")
    assert presets.figures(log) == {"band800": 9.0, "vctrl800": 0.87, "kvco800_mhz_v": 155.2}


@pytest.mark.parametrize("kvco, code", [(256.3, 15), (157.2, 23), (445.3, 5), (2000.0, 0), (40.0, 31)])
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
    assert row == "tt,9,0.9123,160.0,23,21,0.7925"


def write_logs(folder, corners):
    for corner, kvco in corners.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(
            f"band800 = 8\nvctrl800 = 0.7844\nkvco800_mhz_v = {kvco}\nband600 = 20\nvctrl600 = 0.7697\n")


def test_reuse_reads_the_logs_of_a_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(presets, "PRESETS", tmp_path / "loop_presets.csv")
    write_logs(tmp_path / "logs", {"tt": 265.6, "ss_hot": 144.4, "ff_cold": 460.3})
    assert presets.main(["--reuse", str(tmp_path / "logs")]) == 0
    rows = (tmp_path / "loop_presets.csv").read_text().splitlines()
    assert rows[2:] == ["tt,8,0.7844,265.6,14,20,0.7697", "ss_hot,8,0.7844,144.4,25,20,0.7697",
                        "ff_cold,8,0.7844,460.3,5,20,0.7697"]


def test_reuse_without_a_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(presets, "PRESETS", tmp_path / "loop_presets.csv")
    write_logs(tmp_path / "logs", {"tt": 265.6, "ss_hot": 144.4})
    with pytest.raises(SystemExit):
        presets.main(["--reuse", str(tmp_path / "logs")])
    assert not (tmp_path / "loop_presets.csv").exists()


def test_unknown_option_fails():
    assert presets.main(["--again"]) == 2
