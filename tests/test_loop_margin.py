import re
import subprocess

import numpy as np
import pytest

from cases.loop_standin import CASES, SERVO_SHARPNESS, SERVO_SWING, write
from conftest import ROOT

PASSING = ["two_pole_60", "two_pole_45", "past_180_by_10khz", "servo"]
FAILING = {
    "inverted": "more than 90 deg from negative feedback",
    "past_180_at_1khz": "more than 90 deg from negative feedback",
    "no_crossing": "no unity-gain crossing",
    "five_poles": "outside -180 to 180 deg",
    "level_missed": "more than 10 mV from its target",
}
FIGURES = ["pm_deg", "fc_min_mhz", "fc_max_mhz", "level_miss_mv", "low_phase_deg"]
LOWEST = 1e3
HIGHEST = 1e10


def out_at_dc(loop, level):
    rest = level if loop.rest is None else loop.rest
    if not loop.servo:
        return rest

    # COL follows the servo, and OUT is RO's rest plus the OTA's DC gain times VCM - COL
    gain = (-1 if loop.inverted else 1) * loop.gm1 * loop.r1 * loop.gm2 * loop.ro

    def error(out):
        return out - rest + gain * SERVO_SWING * np.tanh(SERVO_SHARPNESS * (out - level))
    low, high = -10.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) * error(low) > 0 else (low, middle)
    return (low + high) / 2


def loop_gain(loop, frequency, servo_slope):
    s = 2j * np.pi * np.asarray(frequency)
    gain = (-1 if loop.inverted else 1) * loop.gm1 * loop.r1 / (1 + s * loop.r1 * loop.c1)
    for ra, rb, c in loop.sections:
        gain = gain * (1 + s * rb * c) / (1 + s * (ra + rb) * c)
    feedback = (s * loop.cf + servo_slope / loop.rdc) / (s * (loop.cf + loop.ccol) + 1 / loop.rdc)
    admittance = 1 / loop.ro + s * loop.co + s * loop.cl + s * loop.cf * (1 - feedback)
    return gain * loop.gm2 * feedback / admittance


def answer_at(loop, level):
    out = out_at_dc(loop, level)
    slope = SERVO_SWING * SERVO_SHARPNESS / np.cosh(SERVO_SHARPNESS * (out - level)) ** 2 if loop.servo else 0.0
    frequency = np.logspace(np.log10(LOWEST), np.log10(HIGHEST), 7 * 2000 + 1)
    gain = loop_gain(loop, frequency, slope)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.floor((phase[0] + 180) / 360)
    answer = {"miss_mv": 1e3 * abs(out - level), "low_phase": phase[0], "peak": np.abs(gain).max()}

    magnitude = np.abs(gain)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls):
        index = falls[0]
        low, high = frequency[index], frequency[index + 1]
        for _ in range(100):
            middle = np.sqrt(low * high)
            low, high = (middle, high) if abs(loop_gain(loop, middle, slope)) >= 1 else (low, middle)
        answer["crossover"] = np.sqrt(low * high)
        turn = np.angle(loop_gain(loop, answer["crossover"], slope) / gain[index], deg=True)
        answer["margin"] = 180 + phase[index] + turn
    return answer


def reasons(answer):
    found = []
    if answer["miss_mv"] > 10:
        found.append(FAILING["level_missed"])
    if abs(answer["low_phase"]) > 90:
        found.append(FAILING["inverted"])
    if "margin" not in answer:
        found.append(FAILING["no_crossing"])
    elif abs(answer["margin"]) > 180:
        found.append(FAILING["five_poles"])
    return found


def simulated(tmp_path, name):
    deck = write(tmp_path / f"{name}.sp", CASES[name], title=f"Loop margin stand-in: {name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+)\s+=\s+(\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    levels = {float(level): float(margin) for level, margin in
              re.findall(r"^at ([\d.]+): phase margin (\S+) deg, crossover \S+ Hz$", done.stdout, re.M)}
    failures = [line for line in done.stdout.splitlines() if line.startswith("Loop margin fails")]
    return done, figures, levels, failures


def test_cases_are_what_they_claim():
    assert sorted([*PASSING, *FAILING]) == sorted(CASES)
    answers = {name: answer_at(loop, loop.levels[0]) for name, loop in CASES.items()}

    assert answers["two_pole_60"]["margin"] == pytest.approx(60, abs=1)
    assert answers["two_pole_45"]["margin"] == pytest.approx(45, abs=1)
    assert 175 < answers["inverted"]["low_phase"] < 180
    assert answers["no_crossing"]["peak"] < 1
    assert answers["five_poles"]["margin"] < -180
    assert answers["level_missed"]["miss_mv"] > 100

    # past -180 deg by 10 kHz counted from 1 kHz, and by 1 kHz counted from 1 Hz
    loop = CASES["past_180_by_10khz"]
    frequency = np.logspace(3, 4, 1001)
    assert np.degrees(np.unwrap(np.angle(loop_gain(loop, frequency, 0))))[-1] < -180
    loop = CASES["past_180_at_1khz"]
    frequency = np.logspace(0, 3, 3001)
    assert np.degrees(np.unwrap(np.angle(loop_gain(loop, frequency, 0))))[-1] < -180
    assert abs(np.angle(loop_gain(loop, 1, 0), deg=True)) < 10

    # the servo lags like the bench's: about -40 deg at 1 kHz and -110 deg at 10 kHz
    servo = answers["servo"]
    assert -45 < servo["low_phase"] < -30
    assert -125 < np.angle(loop_gain(CASES["servo"], 1e4, SERVO_SWING * SERVO_SHARPNESS), deg=True) < -95

    for name in PASSING:
        assert reasons(answers[name]) == [], name
    for name, reason in FAILING.items():
        assert reason in reasons(answers[name]), name


@pytest.mark.parametrize("name", PASSING)
def test_margin_matches_numpy(tmp_path, name):
    loop = CASES[name]
    answers = {level: answer_at(loop, level) for level in loop.levels}
    done, figures, levels, failures = simulated(tmp_path, name)
    assert "error" not in (done.stdout + done.stderr).lower()
    assert failures == []
    assert all(figure in figures for figure in FIGURES), done.stdout

    assert figures["pm_deg"] == pytest.approx(min(a["margin"] for a in answers.values()), abs=0.5)
    assert figures["fc_min_mhz"] == pytest.approx(min(a["crossover"] for a in answers.values()) / 1e6, rel=0.01)
    assert figures["fc_max_mhz"] == pytest.approx(max(a["crossover"] for a in answers.values()) / 1e6, rel=0.01)
    assert figures["level_miss_mv"] == pytest.approx(max(a["miss_mv"] for a in answers.values()), abs=1e-3)
    worst = max((a["low_phase"] for a in answers.values()), key=abs)
    assert figures["low_phase_deg"] == pytest.approx(worst, abs=0.5)

    assert sorted(levels) == sorted(loop.levels)
    for level in loop.levels:
        assert levels[level] == pytest.approx(answers[level]["margin"], abs=0.5)


@pytest.mark.parametrize("name", FAILING)
def test_failing_loop_prints_no_margin(tmp_path, name):
    loop = CASES[name]
    expected = {reason for level in loop.levels for reason in reasons(answer_at(loop, level))}
    done, figures, levels, failures = simulated(tmp_path, name)
    assert "pm_deg" not in figures
    assert not any(line.startswith("pm_deg") for line in done.stdout.splitlines())
    assert failures and all("=" not in line for line in failures)
    for reason in expected:
        assert any(reason in line for line in failures), reason
    assert any(FAILING[name] in line for line in failures)


def test_benches_share_the_margin_code():
    gain = (ROOT / "benches" / "loop_gain.inc").read_text()
    assert ".include loop_margin.inc" in gain.splitlines()
    assert ".control" not in gain.lower()
    for bench in ["loop_compute", "loop_test", "loop_reset", "loop_reset_unboosted"]:
        assert ".include loop_gain.inc" in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
