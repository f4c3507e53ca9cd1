#!/usr/bin/env python3
"""Model bench: the column model's parameters from block runs, then the model against the transistor ramp and tester runs."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

from measure import MeasureError, model  # noqa: E402
from measure.figures import COUNTS  # noqa: E402
from measure.raw import read_vectors  # noqa: E402
from measure.waveform import crossings, value_at  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TIME_LIMIT = 1800
SEQUENCER_BINARY = "$ROOT/build/rtl/sequencer.vvp"

# The ramp's next stage opens 44.91 ns after X crosses mid-supply; the model is also held to
# it 15 ns after X.
SAMPLE_DELAY = 44.91e-9
SETTLING_DELAY = 15e-9

# PAD is compared 15 ns and 45 ns after X and at the tester's strobe, 320 ns after X
PAD_INSTANTS = (-305e-9, -275e-9, 0.0)
PAD_NAMES = ("settling", "sample", "strobe")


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


def icarus(folder, top, sources, plusargs):
    """Compile and run one top of the model's benches; its output."""
    binary = folder / f"{top}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=600)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the model's run {top} failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return run.stdout


def corner_plusargs():
    return [f"+vdd={environment('SIGNOFF_VDD')}", f"+vref={environment('SIGNOFF_VREF')}", f"+vcm={environment('SIGNOFF_VCM')}"]


def ramp_levels(folder):
    """OUT where the next stage opens, and SETTLING_DELAY after each X edge, which lies a fixed
    time before the opening."""
    vectors = read_vectors(folder / "ramp.raw", ["v(out)", "v(smp)"])
    levels, opens = model.opening_levels(vectors["time"], vectors["v(out)"], vectors["v(smp)"], COUNTS)
    settling = value_at(vectors["time"], vectors["v(out)"], opens - (SAMPLE_DELAY - SETTLING_DELAY))
    return levels, settling


def mux_deck(deck):
    """The mux bench with its on-resistance sweep also written out, for the mux pole."""
    lines = deck.splitlines()
    sweep = [index for index, line in enumerate(lines) if line.strip().lower().startswith("let ron =")]
    if len(sweep) != 1:
        raise BenchError("the mux bench has no single 'let ron =' line")
    lines.insert(sweep[0] + 1, "wrdata mux_ron.txt ron")
    return "\n".join(lines) + "\n"


def mux_sweep(folder):
    path = folder / "mux_ron.txt"
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns")
    return model.mux_resistance(table[:, 0], table[:, 1])


def tester_deck(deck, folder):
    """The tester bench with the sequencer compiled into the run folder, as d_cosim needs a
    short path."""
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sequencer", "-o", str(folder / "sequencer.vvp"),
                               str(ROOT / "rtl" / "sequencer.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the sequencer: {compiled.stderr.strip()}")
    if deck.count(SEQUENCER_BINARY) != 1:
        raise BenchError(f"the tester bench does not name {SEQUENCER_BINARY} once")
    return deck.replace(SEQUENCER_BINARY, "./sequencer.vvp")


def strobe_edges(time, strobe, source):
    instants, rising = crossings(time, strobe, 0.5 * (strobe.min() + strobe.max()))
    edges = instants[rising]
    if edges.size != COUNTS:
        raise BenchError(f"{source}: the strobe rises {edges.size} times, expected {COUNTS}")
    return edges


def pad_readings(time, pad, strobes):
    """PAD at PAD_INSTANTS from each strobe, one row a count."""
    return np.array([value_at(time, pad, strobe + np.array(PAD_INSTANTS)) for strobe in strobes])


def tester_pads(folder):
    vectors = read_vectors(folder / "tester.raw", ["v(pad)", "v(strobe)"])
    strobes = strobe_edges(vectors["time"], vectors["v(strobe)"], "tester bench")
    return pad_readings(vectors["time"], vectors["v(pad)"], strobes)


def model_pads(path):
    try:
        trace = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if trace.shape[1] != 3 or trace.shape[0] < 2:
        raise BenchError(f"{path}: not a trace of time, PAD and strobe")
    time = trace[:, 0] * 1e-9
    strobes = strobe_edges(time, trace[:, 2], "model tester")
    return pad_readings(time, trace[:, 1], strobes)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    environment("SIGNOFF_VDD")
    vref = float(environment("SIGNOFF_VREF"))
    os.environ.setdefault("PDK", "ihp-sg13g2")
    spiceinit(folder)

    # block runs and the transistor runs, two at a time, longest first
    loop_decks = {mode: assemble(BENCHES / f"loop_{mode}.sp", header, netlist) for mode in model.LOOP_MODES}
    decks = {
        "tester": tester_deck(assemble(BENCHES / "tester.sp", header, netlist), folder),
        "ramp": assemble(BENCHES / "ramp.sp", header, netlist),
        "settle": assemble(BENCHES / "settle.sp", header, netlist),
        **{f"loop_{mode}": text for mode, text in loop_decks.items()},
        "network": assemble(BENCHES / "network.sp", header, netlist),
        "gain": assemble(BENCHES / "gain.sp", header, netlist),
        "offset": assemble(BENCHES / "offset.sp", header, netlist),
        "mux": mux_deck(assemble(BENCHES / "mux.sp", header, netlist)),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(ngspice, folder, name, text) for name, text in decks.items()}
        outputs = {name: run.result() for name, run in runs.items()}

    network = model.printed_figures(outputs["network"], ["col_total_ff", "unit_fc", "feedback_fc", "swing_v"], "network")
    gain = model.printed_figures(outputs["gain"], [f"gain_{model.level_key(level)}_db" for level in model.LEVELS], "gain")
    offset = model.printed_figures(outputs["offset"], ["offset_mv"], "offset")
    loops = {mode: model.loop_points(outputs[f"loop_{mode}"], f"loop_{mode}", model.deck_levels(text, f"loop_{mode}"))
             for mode, text in loop_decks.items()}
    for mode, levels in model.LOOP_MODES.items():
        if sorted(loops[mode]) != sorted(levels):
            raise BenchError(f"loop_{mode} runs at {sorted(loops[mode])} V, the model needs {list(levels)} V")
    settle = read_vectors(folder / "settle.raw", ["v(out)", "v(x0)"])
    slew = model.slew_rates(settle["time"], settle["v(out)"], settle["v(x0)"])
    shape = model.fall_shape(settle["time"], settle["v(out)"], settle["v(x0)"])
    values = model.parameters(network, gain, loops, offset, mux_sweep(folder), slew, shape)
    parameters_path = folder / "column.params"
    parameters_path.write_text(model.parameter_file(values))

    # the model against the ramp, at the sample and inside the settling
    sources = [BENCHES / "model_ramp.sv", ROOT / "rtl" / "column_model.sv", ROOT / "rtl" / "sequencer.sv"]
    plusargs = [f"+column_params={parameters_path}", *corner_plusargs()]
    ramp_output = icarus(folder, "model_ramp", sources, plusargs)
    modelled = model.model_levels(ramp_output, COUNTS, "model_ramp")
    modelled_settling = model.model_levels(ramp_output, COUNTS, "model_ramp", "settling")
    measured, measured_settling = ramp_levels(folder)
    sample_mv, sample_worst, difference = model.compare(measured, modelled)
    settling_mv, settling_worst, settling_difference = model.compare(measured_settling, modelled_settling)

    # the model's PAD against the tester bench's
    trace = folder / "model_pad.txt"
    icarus(folder, "model_tester", sources, [*plusargs, f"+pad_trace={trace}"])
    pad_difference = 1e3 * (model_pads(trace) - tester_pads(folder))

    with open(folder / "levels.csv", "w") as table:
        table.write("count,transistors_v,model_v,transistors_settling_v,model_settling_v\n")
        for count in range(COUNTS):
            table.write(f"{count},{measured[count]:.6f},{modelled[count]:.6f},"
                        f"{measured_settling[count]:.6f},{modelled_settling[count]:.6f}\n")
    for count in range(COUNTS):
        print(f"count {count:2d}: transistors {measured[count]:.5f} V, model {modelled[count]:.5f} V, "
              f"difference {difference[count]:+.3f} mV; {1e9 * SETTLING_DELAY:.0f} ns after X "
              f"{settling_difference[count]:+.3f} mV; PAD {' '.join(f'{value:+.2f}' for value in pad_difference[count])} mV")
    for name, value in model.summary(values, network, vref).items():
        print(f"{name} = {value:.6g}")
    print(f"sample_error_mv = {sample_mv:.4f}")
    print(f"settling_error_mv = {settling_mv:.4f}")
    print(f"worst_count = {settling_worst if settling_mv > sample_mv else sample_worst}")
    print(f"error_mv = {max(sample_mv, settling_mv):.4f}")
    for name, column in zip(PAD_NAMES, pad_difference.T):
        print(f"pad_{name}_error_mv = {np.max(np.abs(column)):.4f}")
    print(f"pad_error_mv = {np.max(np.abs(pad_difference)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
