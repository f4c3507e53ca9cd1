#!/usr/bin/env python3
"""Logic bench: the test sequencer against the column model, and the sequencer's reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "column_typical.params"

# s for one compile or run; each bench stops itself on a clock count well before this
TIME_LIMIT = 300

BENCHES = [
    {
        "top": "sequencer_bench",
        "files": ["benches/sequencer_bench.sv", "rtl/sequencer.sv", "rtl/column_model.sv"],
        "plusargs": [f"+column_params={PARAMETERS}"],
        "figure": "failures",
    },
    {
        "top": "sequencer_reset",
        "files": ["benches/sequencer_reset.sv", "rtl/sequencer.sv"],
        "plusargs": [],
        "figure": "unknowns",
    },
]


class BenchError(Exception):
    pass


def figure(output, name):
    """The count N from the output's one line 'NAME = N'."""
    candidates = [line.strip() for line in output.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not candidates:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(candidates) > 1:
        raise BenchError(f"{len(candidates)} lines give {name}, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", candidates[0])
    if not match:
        raise BenchError(f"cannot read '{candidates[0]}'")
    return int(match.group(1))


def failed_run(output):
    """The first line that tells of a $fatal, or None."""
    return next((line.strip() for line in output.splitlines() if "FATAL" in line), None)


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not finish in {TIME_LIMIT} s") from None
    return result


def simulate(bench, folder):
    top = bench["top"]
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    sources = [str(ROOT / path) for path in bench["files"]]

    compiled = run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *sources], folder, f"{top}: iverilog")
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{top}: iverilog exited with {compiled.returncode}, see {log}")

    result = run(["vvp", "-n", str(binary), *bench["plusargs"]], folder, f"{top}: vvp")
    output = result.stdout + result.stderr
    log.write_text(compiled.stdout + compiled.stderr + output)
    fatal = failed_run(output)
    if fatal:
        raise BenchError(f"{top}: {fatal}")
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {result.returncode}, see {log}")

    # the bench's own messages, for the reader
    for line in result.stdout.splitlines():
        if line.startswith(f"{top}:"):
            print(line, file=sys.stderr)

    try:
        return figure(result.stdout, bench["figure"])
    except BenchError as error:
        raise BenchError(f"{top}: {error}, see {log}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMETERS.is_file():
        raise BenchError(f"{PARAMETERS} does not exist")

    errors = []
    for bench in BENCHES:
        try:
            print(f"{bench['figure']} = {simulate(bench, folder)}")
        except BenchError as error:
            errors.append(str(error))
    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
