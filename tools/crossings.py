#!/usr/bin/env python3
"""Runs each block's shortest bench at the corner crossings and records what they printed."""

import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
CORNERS = ["fast_hot_low", "slow_cold_bcs", "fast_cold_wcs"]
BENCHES = ["gain", "loop_compute", "loop_test", "loop_reset", "loop_reset_unboosted", "settle", "offset", "plate", "mux",
           "switches", "test_edge", "column"]
RECORD = ROOT / "doc" / "crossings.txt"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit("crossings: git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    lines = [
        f"Corner crossings, run by tools/crossings.py on {datetime.date.today()} at commit {commit()} (every block from its extracted layout).",
        f"Configuration {CONFIG}; benches {', '.join(BENCHES)}.",
        "",
    ]
    failed = False
    for corner in CORNERS:
        command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        failed |= done.returncode != 0
        lines += [f"$ {' '.join(command)}  (exit {done.returncode})", *done.stdout.strip().split("\n"), ""]
        print("\n".join(lines[-len(done.stdout.strip().split('\n')) - 2:]), flush=True)
    RECORD.write_text("\n".join(lines))
    print(f"recorded in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
