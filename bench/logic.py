"""Logic bench: the mode logic's RTL in Icarus, its self-checking testbench and its reset test."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "mode_ctrl.sv"

# testbench, its figure, and a count that shows it checked something
BENCHES = [
    ("mode_ctrl_tb", "failures", "checks"),
    ("mode_ctrl_reset_tb", "unknown_outputs", "samples"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The integer of the one line 'name = N' in a testbench's output."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = N' in the output, not one")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, work):
    source = ROOT / "rtl" / f"{name}.sv"
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(DESIGN), str(source)],
        work / f"{name}_compile.log")
    return run(["vvp", "-n", str(binary)], work / f"{name}.log")


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        for name, result, activity in BENCHES:
            output = simulate(name, work)
            if figure(output, activity) == 0:
                raise BenchError(f"{name} made no {activity}")
            results.append((result, figure(output, result)))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for result, value in results:
        print(f"{result} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
