#!/usr/bin/env python3
"""Controller testbench and reset test in Icarus, printing failures and reset_unknowns."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_controller.sv"
TESTS = [
    ("dll_controller_tb", "failures"),
    ("dll_controller_reset", "reset_unknowns"),
]


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)

    figures = []
    for top, figure in TESTS:
        source = ROOT / "rtl" / "tb" / f"{top}.sv"
        image = work / f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(source)],
            work / f"{top}_compile.log")
        output = run(["vvp", "-n", str(image)], work / f"{top}.log")

        for line in output.splitlines():
            if line.startswith("FAIL") or line.startswith("unknown"):
                print(line, file=sys.stderr)
        values = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
        if len(values) != 1:
            fail(f"{top} printed {len(values)} '{figure} = N' lines, expected one")
        figures.append((figure, int(values[0])))

    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
