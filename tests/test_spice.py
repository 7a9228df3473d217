import pytest

from schram import spice

DIVIDER = """resistor divider
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
r2 out 0 3k
.control
tran 0.1n 2n
write {raw} v(out)
.endc
.end
"""


def test_run_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    run = spice.simulate("runs", "divider", DIVIDER.format(raw="divider.raw"))
    assert run["v(out)"][-1] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "runs" / ".spiceinit").exists()


def test_an_unknown_node_voids_the_run(tmp_path):
    text = DIVIDER.format(raw="divider.raw").replace(".control", ".ic v(nowhere)=1\n.control")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "divider", text)


def test_a_missing_raw_file_fails(tmp_path):
    text = DIVIDER.format(raw="divider.raw").replace("write divider.raw v(out)\n", "")
    with pytest.raises(spice.SpiceError, match="no"):
        spice.simulate(tmp_path, "divider", text)


def test_a_stale_raw_file_is_not_read(tmp_path):
    (tmp_path / "divider.raw").write_text("stale")
    text = DIVIDER.format(raw="divider.raw").replace("write divider.raw v(out)\n", "")
    with pytest.raises(spice.SpiceError):
        spice.simulate(tmp_path, "divider", text)
