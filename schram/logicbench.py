"""Logic bench: the RTL in Icarus, closed around schram.plant by cocotb, and the reset test.

Run by the sign-off tool as a command bench without corners. It works in $SIGNOFF_DIR and
prints failures, cases and unknown_outputs.
"""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / "divider_counter.sv", RTL / "schram_logic.sv"]
TABLE = RTL / "gtrim_table.svh"
TESTS = ROOT / "tests" / "logic"
TOP = "schram_logic"
TABLE_LINE = re.compile(r"localparam\s+int\s+unsigned\s+GTRIM_EDGE\s*\[0:30\]\s*=\s*'\{([^}]*)\}\s*;")


class BenchError(RuntimeError):
    pass


def icarus_table(text):
    # icarus 13 reads no array parameter, so the same values go into an array set at time 0
    match = TABLE_LINE.search(text)
    if not match:
        raise BenchError(f"{TABLE} holds no GTRIM_EDGE [0:30] table")
    values = [int(value) for value in match.group(1).replace("\n", " ").split(",") if value.strip()]
    if len(values) != 31 or any(b >= a for a, b in zip(values, values[1:])):
        raise BenchError(f"{TABLE}: GTRIM_EDGE must hold 31 decreasing values, not {values}")
    lines = ["int unsigned GTRIM_EDGE [0:30];", "initial begin"]
    lines += [f"  GTRIM_EDGE[{index}] = {value};" for index, value in enumerate(values)]
    return "\n".join(lines + ["end"]) + "\n"


def read_records(path):
    if not path.is_file():
        return []
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def summarise(case_records, case_results, reset_records, reset_results):
    """Failed checks, cases run and unknown output bits from the two runs."""
    tests, _ = case_results
    if tests != len(case_records):
        raise BenchError(f"{tests} cases ran but {len(case_records)} left a record; a case crashed")
    failures = sum(1 for record in case_records for check in record["checks"] if not check["passed"])
    if not reset_records or "unknown_outputs" not in reset_records[-1]:
        raise BenchError("the reset test left no result")
    if reset_results[0] != 1:
        raise BenchError(f"the reset test ran {reset_results[0]} tests")
    return {"failures": failures, "cases": tests, "unknown_outputs": int(reset_records[-1]["unknown_outputs"])}


def build(work):
    """The RTL built in Icarus under work; returns the runner and its build folder."""
    from cocotb_tools.runner import get_runner

    include = work / "include"
    include.mkdir(parents=True, exist_ok=True)
    (include / "gtrim_table.svh").write_text(icarus_table(TABLE.read_text()))
    runner = get_runner("icarus")
    folder = work / "sim_build"
    try:
        runner.build(sources=SOURCES, includes=[include], hdl_toplevel=TOP, build_dir=folder,
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    except Exception as error:
        raise BenchError(f"the RTL did not build in Icarus: {error}") from error
    return runner, folder


def cocotb_environment(**extra):
    path = os.pathsep.join([str(ROOT), str(TESTS), os.environ.get("PYTHONPATH", "")])
    return dict({"PYTHONPATH": path}, **extra)


def run(work):
    from cocotb_tools.runner import get_results

    runner, build_folder = build(work)
    environment = cocotb_environment()
    outcomes = {}
    for module in ("logic_reset", "logic_cases"):
        records = work / f"{module}.jsonl"
        records.unlink(missing_ok=True)
        xml = work / f"{module}.xml"
        xml.unlink(missing_ok=True)
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_folder, test_dir=TESTS,
                    extra_env=dict(environment, LOGIC_RESULTS=str(records)), results_xml=str(xml),
                    timescale=("1ns", "1ps"), log_file=work / f"{module}.log")
        if not xml.is_file():
            raise BenchError(f"{module} left no results")
        try:
            results = get_results(xml)
        except Exception as error:
            raise BenchError(f"{module} left unreadable results: {error}") from error
        outcomes[module] = (read_records(records), results)
    return outcomes


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "logic" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        outcomes = run(work)
        case_records, case_results = outcomes["logic_cases"]
        reset_records, reset_results = outcomes["logic_reset"]
        figures = summarise(case_records, case_results, reset_records, reset_results)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for record in case_records:
        missed = [check["check"] for check in record["checks"] if not check["passed"]]
        locks = ", ".join(f"{t:.2f}" for t in record.get("lock_us", []))
        when = f"locks at {locks} us from reset" if locks else "never locks"
        print(f"case {record['case']}: {when}; {'missed ' + '; '.join(missed) if missed else 'all checks met'}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
