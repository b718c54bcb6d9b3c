"""Known-answer tests of the main job's step marks and of the osc bench's corner check (no simulation)."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np

from mbatspc import model

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def flag(*changes):
    """Events of one digital node from (time in us, value) pairs."""
    return np.array([when * 1e-6 for when, _ in changes]), np.array([value for _, value in changes])


def test_lock_steps_follow_the_controller_outputs():
    events = {"div_rst_n": flag((0, 0), (0.02, 1), (1.52, 0), (1.53, 1)),
              "pre_lo": flag((0, 0), (2.7, 1), (4.8, 0)),
              "pre_hi": flag((0, 0), (4.8, 1), (6.9, 0)),
              "pfd_en": flag((0, 0), (6.96, 1)),
              "lock": flag((0, 0), (12.09, 1))}
    result = model.Result(folder=ROOT, ref=np.array([]), div=np.array([]), time=np.array([]), analog={},
                          events=events)
    steps = {name: None if value is None else round(value * 1e6, 3)
             for name, value in bench.lock_steps(result).items()}
    assert steps == {"bias": 0.02, "search": 1.53, "counts": 2.7, "counts_end": 6.9, "release": 6.96,
                     "lock": 12.09}


def test_lock_steps_without_a_release():
    events = {name: flag((0, 0)) for name in ("div_rst_n", "pre_lo", "pre_hi", "pfd_en", "lock")}
    result = model.Result(folder=ROOT, ref=np.array([]), div=np.array([]), time=np.array([]), analog={},
                          events=events)
    steps = bench.lock_steps(result)
    assert steps["search"] is None and steps["release"] is None and steps["lock"] is None


def test_osc_answers_an_unknown_corner_in_one_line():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "osc.py"), "--corner", "nokit"],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("osc: unknown corner 'nokit'")
