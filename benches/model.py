#!/usr/bin/env python3
"""Model bench: the column model's parameters from block runs, then the model against a transistor ramp."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, model  # noqa: E402
from measure.figures import COUNTS  # noqa: E402
from measure.raw import read_vectors  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TIME_LIMIT = 1800


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


def header_parameters(header):
    names = set()
    for line in header.splitlines():
        match = PARAM.match(line)
        if match:
            names.update(item.split("=")[0].strip().lower() for item in match.group(1).split())
    return names


def inline(path, library, signoff_names, seen):
    """The deck's lines with its includes in place, less the library cells and the corner's parameters."""
    lines = []
    for line in path.read_text().splitlines():
        include = INCLUDE.match(line)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if target.parent == CELLS and target.stem in library:
                continue
            if target in seen:
                continue
            if not target.is_file():
                raise BenchError(f"{path.name}: included {include.group(1)} does not exist")
            seen.add(target)
            lines += inline(target, library, signoff_names, seen)
            continue
        param = PARAM.match(line)
        if param:
            kept = []
            for item in param.group(1).split():
                if "=" not in item:
                    raise BenchError(f"{path.name}: cannot read the .param item {item!r}")
                if item.split("=")[0].lower() not in signoff_names:
                    kept.append(item)
            if kept:
                lines.append(".param " + " ".join(kept))
            continue
        lines.append(line)
    return lines


def assemble(deck, header_path, netlist_path, before_control=()):
    """A deck that runs at the corner: signoff's header and cells, then the bench with its own includes."""
    header = Path(header_path).read_text()
    library = set(SUBCKT.findall(Path(netlist_path).read_text()))
    body = inline(deck, library, header_parameters(header), {deck.resolve()})
    title, rest = body[0], body[1:]
    control = next((index for index, line in enumerate(rest) if line.strip().lower() == ".control"), len(rest))
    rest[control:control] = list(before_control)
    return "\n".join([title, f".include {header_path}", f".include {netlist_path}", *rest]) + "\n"


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish in {TIME_LIMIT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "error_mv" not in line:
            raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {log}")
    return result.stdout


def spiceinit(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BenchError(f"{kit} does not exist")
    (folder / ".spiceinit").write_text(kit.read_text())


def icarus(folder, parameters_path):
    binary = folder / "model_ramp.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "model_ramp", "-o", str(binary), str(BENCHES / "model_ramp.sv"), str(ROOT / "rtl" / "column_model.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(
        ["vvp", "-n", str(binary), f"+column_params={parameters_path}",
         f"+vdd={environment('SIGNOFF_VDD')}", f"+vref={environment('SIGNOFF_VREF')}", f"+vcm={environment('SIGNOFF_VCM')}"],
        capture_output=True, text=True, timeout=600)
    (folder / "model_ramp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the model's run failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return run.stdout


def ramp_levels(folder):
    vectors = read_vectors(folder / "ramp.raw", ["v(out)", "v(smp)"])
    levels, _ = model.opening_levels(vectors["time"], vectors["v(out)"], vectors["v(smp)"], COUNTS)
    return levels


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    environment("SIGNOFF_VDD")
    os.environ.setdefault("PDK", "ihp-sg13g2")
    spiceinit(folder)

    # block runs and the transistor ramp, two at a time
    decks = {
        "ramp": assemble(BENCHES / "ramp.sp", header, netlist),
        "network": assemble(BENCHES / "network.sp", header, netlist),
        "gain": assemble(BENCHES / "gain.sp", header, netlist),
        "loop": assemble(BENCHES / "loop_compute.sp", header, netlist),
        "offset": assemble(BENCHES / "offset.sp", header, netlist),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(ngspice, folder, name, text) for name, text in decks.items()}
        outputs = {name: run.result() for name, run in runs.items()}

    network = model.printed_figures(outputs["network"], ["col_total_ff", "unit_fc", "feedback_fc", "swing_v"], "network")
    gain = model.printed_figures(outputs["gain"], ["gain_055_db"], "gain")
    offset = model.printed_figures(outputs["offset"], ["offset_mv"], "offset")
    loop = model.loop_points(outputs["loop"], "loop")
    values = model.parameters(network, gain, loop, offset)
    parameters_path = folder / "column.params"
    parameters_path.write_text(model.parameter_file(values))

    modelled = model.model_levels(icarus(folder, parameters_path), COUNTS, "model_ramp")
    measured = ramp_levels(folder)
    error_mv, worst, difference = model.compare(measured, modelled)

    with open(folder / "levels.csv", "w") as table:
        table.write("count,transistors_v,model_v\n")
        for count in range(COUNTS):
            table.write(f"{count},{measured[count]:.6f},{modelled[count]:.6f}\n")
    for count in range(COUNTS):
        print(f"count {count:2d}: transistors {measured[count]:.5f} V, model {modelled[count]:.5f} V, difference {difference[count]:+.3f} mV")
    print(f"step_per_count_mv = {1e3 * values['step_per_count_v']:.4f}")
    print(f"offset_mv = {1e3 * values['offset_v']:.4f}")
    print(f"loop_gain = {values['loop_gain']:.1f}")
    print(f"settling_ns = {values['settling_ns']:.3f}")
    print(f"feedback_ff = {values['feedback_ff']:.2f}")
    print(f"col_total_ff = {values['col_total_ff']:.2f}")
    print(f"worst_count = {worst}")
    print(f"error_mv = {error_mv:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
