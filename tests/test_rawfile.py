import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from schram import measure
from schram.rawfile import RawFileError, read_raw

CASE = Path(__file__).parent / "cases" / "rc_step.sp"


def run_case(folder, ascii_output):
    deck = CASE.read_text()
    if ascii_output:
        deck = deck.replace("set num_threads=1", "set num_threads=1\nset filetype=ascii")
    (folder / "rc_step.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


@pytest.mark.parametrize("ascii_output", [False, True])
def test_rc_step_crosses_half_at_tau_ln2(tmp_path, ascii_output):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    run = read_raw(run_case(tmp_path, ascii_output))
    assert set(run) == {"time", "v(in)", "v(out)"}
    crossing = measure.crossings(run["time"], run["v(out)"], 0.5, "rise")
    assert crossing.size == 1
    assert crossing[0] == pytest.approx(1e-9 + 1e-9 * np.log(2), abs=5e-12)


def test_truncated_binary_fails(tmp_path):
    path = run_case(tmp_path, False)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_fails(tmp_path):
    path = run_case(tmp_path, True)
    text = path.read_text()
    path.write_text(text.replace("e-", "x-", 5))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_header_without_counts_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: nothing\nPlotname: Transient Analysis\nValues:\n0 0\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)
