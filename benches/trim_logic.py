import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "trim_logic_tb"
# The testbench comes first, so that the register, which sets no timescale, takes its 1ns/1ps. Icarus warns of
# that inheritance, and -Wno-timescale keeps the log to other warnings.
SOURCES = [ROOT / "benches/trim_logic_tb.sv", ROOT / "rtl/bandgap_trim_reg.sv"]
FIGURES = ("failures", "reset_unknown_bits")


class BenchError(Exception):
    """The testbench could not be built or run, or its output could not be read."""


def figures(output):
    """Each figure of the testbench's output, which must print it exactly once as a whole number."""
    found = {}
    for name in FIGURES:
        lines = [line.strip() for line in output.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise BenchError(f"the testbench printed {name} {len(lines)} times, not once")
        value = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
        if not value:
            raise BenchError(f"the testbench printed {lines[0]!r}, not a whole number")
        found[name] = int(value[1])
    return found


def run(command, folder, log):
    """One tool's run in the run folder, with its output kept in log."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode} (see {folder / log})\n{tail}")
    return done.stdout


def simulate(folder):
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not found on PATH")

    program = folder / f"{TOP}.vvp"
    run([tools["iverilog"], "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(program), *map(str, SOURCES)], folder,
        "iverilog.log")
    return run([tools["vvp"], "-n", str(program)], folder, "vvp.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/trim_logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = figures(simulate(folder))
    except BenchError as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
