"""Batch ngspice runs for the command benches."""

import os
import subprocess
from pathlib import Path

from schram.rawfile import RawFileError, read_raw

KIT_SPINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "spinit"

# log lines that void a run although ngspice exits with 0
FATAL = ("non-existent node", "timestep too small", "aborted")


class SpiceError(RuntimeError):
    pass


def run(directory, name, text, timeout=None):
    """Run the deck text as directory/name.sp in batch mode and return its log."""
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    # the kit's models expect its spinit (ngbehavior=hsa), which changes how nf devices are read
    if not KIT_SPINIT.exists():
        raise SpiceError(f"the kit's spinit is missing: {KIT_SPINIT}")
    (directory / ".spiceinit").write_text(KIT_SPINIT.read_text())
    path = directory / f"{name}.sp"
    path.write_text(text)
    (directory / f"{name}.raw").unlink(missing_ok=True)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice ran past {timeout} s on {path}") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {path} (exit {result.returncode}); see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        # a preset on a missing node is only a warning, and the preset is lost
        if ("error" in lowered and "reltol" not in lowered) or any(text in lowered for text in FATAL):
            raise SpiceError(f"ngspice reported '{line.strip()}' in {log}")
    return output


def simulate(directory, name, text, timeout=None):
    """Run a deck that writes directory/name.raw and return the raw file's vectors."""
    run(directory, name, text, timeout)
    raw = Path(directory) / f"{name}.raw"
    if not raw.exists():
        raise SpiceError(f"ngspice wrote no {raw}")
    try:
        return read_raw(raw)
    except RawFileError as failure:
        raise SpiceError(str(failure)) from None
