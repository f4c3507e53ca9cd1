"""Linear stand-ins for the charge amplifier's loop, as plain ngspice decks around benches/loop_margin.inc."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MARGIN = ROOT / "benches" / "loop_margin.inc"
VCM = 0.85
LEVELS = (0.25, 0.55, 0.85)
SERVO_SWING = 0.2
SERVO_SHARPNESS = 50


@dataclass(frozen=True)
class Loop:
    """An OTA stand-in (an input transconductance into R1 || C1, unity-gain buffered RC sections,
    and an output transconductance into RO || CO) driving CL, and CF onto COL with CCOL.

    Each section is (ra, rb, c): ra in series, then c to ground through rb, so a section with rb
    above zero is a lag with its zero at 1/(rb c). COL's DC path is RDC, either to VCM or from
    the bounded servo on OUT. RO returns to `target` unless rest fixes it."""
    gm1: float
    r1: float = 1e6
    c1: float = 8e-12
    sections: tuple = ()
    gm2: float = 1e-3
    ro: float = 20e3
    co: float = 0.1e-12
    cl: float = 0.5e-12
    cf: float = 0.5e-12
    ccol: float = 0.6e-12
    rdc: float = 1e12
    servo: bool = False
    inverted: bool = False
    rest: float | None = None
    levels: tuple = LEVELS


CASES = {
    "two_pole_60": Loop(gm1=34e-6),
    "two_pole_45": Loop(gm1=72e-6),
    "inverted": Loop(gm1=34e-6, inverted=True),
    "past_180_by_10khz": Loop(gm1=5e-3, c1=80e-12, sections=((90e3, 10e3, 530e-12),) * 2),
    "past_180_at_1khz": Loop(gm1=1e-2, c1=1.6e-9, sections=((1e6, 0, 1.6e-9),) * 2),
    "servo": Loop(gm1=50e-6, c1=16e-12, rdc=100e6, servo=True, rest=0.55),
    "no_crossing": Loop(gm1=1e-8),
    "five_poles": Loop(gm1=1e-3, sections=((1e3, 0, 160e-12),) * 4),
    "level_missed": Loop(gm1=34e-6, rest=0.55),
}


def deck(loop, title="Linear stand-in for the charge amplifier's loop"):
    inputs = "col vcm" if loop.inverted else "vcm col"
    lines = [
        title,
        f".param vcm={VCM} target={loop.levels[-1]}",
        "",
        "VCM vcm 0 {vcm}",
        "",
        "* OTA stand-in",
        f"GIN 0 n0 {inputs} {loop.gm1:g}",
        f"R1 n0 0 {loop.r1:g}",
        f"C1 n0 0 {loop.c1:g}",
    ]
    for index, (ra, rb, c) in enumerate(loop.sections, start=1):
        ground = f"z{index}" if rb else "0"
        lines += [
            f"EBUF{index} b{index} 0 n{index - 1} 0 1",
            f"RA{index} b{index} n{index} {ra:g}",
            f"CS{index} n{index} {ground} {c:g}",
        ]
        if rb:
            lines.append(f"RB{index} z{index} 0 {rb:g}")
    rest = "{target}" if loop.rest is None else f"{loop.rest:g}"
    lines += [
        f"GOUT 0 outa n{len(loop.sections)} 0 {loop.gm2:g}",
        f"RO outa rest {loop.ro:g}",
        f"CO outa 0 {loop.co:g}",
        f"VREST rest 0 {rest}",
        "",
        "* load and feedback",
        f"CL out 0 {loop.cl:g}",
        f"CF out col {loop.cf:g}",
        f"CCOL col 0 {loop.ccol:g}",
    ]
    if loop.servo:
        lines += [
            f"Eservo srv 0 vol='vcm + {SERVO_SWING:g}*tanh({SERVO_SHARPNESS:g}*(v(out) - target))'",
            f"RDC srv col {loop.rdc:g}",
        ]
    else:
        lines.append(f"RDC col vcm {loop.rdc:g}")
    lines += [
        "",
        "Vprobe out outa dc 0 ac 1",
        "Iprobe 0 out dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        f"set levels = ( {' '.join(f'{level:g}' for level in loop.levels)} )",
        ".endc",
        "",
        f".include {MARGIN}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write(path, loop, **options):
    path = Path(path)
    path.write_text(deck(loop, **options))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: loop_standin.py {{{','.join(CASES)}}} DECK")
    write(sys.argv[2], CASES[sys.argv[1]], title=f"Linear stand-in for the charge amplifier's loop: {sys.argv[1]}")
