import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "core_vf_post.py"
DECK = Path(__file__).resolve().parent / "cases" / "core_vf_known.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import core_vf_plan  # noqa: E402
import periods  # noqa: E402

VDD = 1.8
FIGURES = ["nl_pct", "span_mhz", "fmax_mhz"]


# KNOWN RINGS
# The deck runs ring A at 25 MHz + 12 MHz/V x + 4 MHz/V^2 x^2 and ring B at 25 MHz - 12 MHz/V x
# on each step of the plan, so fd carries a known bow.

def ring_freqs(x):
    return 25e6 + 12e6 * x + 4e6 * x**2, 25e6 - 12e6 * x


def expected_figures(swap=False):
    x = np.array([step.vid for step in core_vf_plan.steps()])
    fa, fb = ring_freqs(x)
    fd = (fb - fa) if swap else (fa - fb)
    line = np.polyval(np.polyfit(x, fd, 1), x)
    span = fd[-1] - fd[0]
    return {
        "nl_pct": 100 * np.max(np.abs(fd - line)) / abs(span),
        "span_mhz": span / 1e6,
        "fmax_mhz": max(fa.max(), fb.max()) / 1e6,
    }


@pytest.fixture(scope="module")
def known_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, so the known rings cannot be simulated")
    folder = tmp_path_factory.mktemp("core_vf")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode != 0 or not (folder / "core_vf.raw").exists():
        raise RuntimeError(f"ngspice failed on {DECK.name}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return (folder / "core_vf.raw").read_bytes()


def write_raw(folder, data):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core_vf.raw").write_bytes(data)
    return folder


def rename_in_header(data, renames):
    head, marker, body = data.partition(b"Binary:\n")
    for old, new in renames.items():
        head = head.replace(old, new)
    return head + marker + body


def run_post(folder, args=None):
    command = [sys.executable, str(POST)]
    command += ["--dir", str(folder), "--vdd", str(VDD)] if args is None else args
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def figures_of(stdout):
    pairs = re.findall(r"^(\S+) = (\S+)$", stdout, re.MULTILINE)
    assert sorted(name for name, _ in pairs) == sorted(FIGURES), pairs
    return {name: float(value) for name, value in pairs}


# KNOWN ANSWERS

def test_expected_figures_are_not_degenerate():
    expected = expected_figures()
    assert expected["span_mhz"] == pytest.approx(14.4, rel=1e-12)
    assert expected["nl_pct"] == pytest.approx(1.5, rel=1e-9)
    assert expected["fmax_mhz"] == pytest.approx(28.96, rel=1e-12)


@pytest.mark.parametrize("swap", [False, True], ids=["rings", "rings-swapped"])
def test_figures_of_known_rings(tmp_path, known_raw, swap):
    data = known_raw
    if swap:
        data = rename_in_header(data, {b"v(ra": b"v(rx", b"v(rb": b"v(ra"})
        data = rename_in_header(data, {b"v(rx": b"v(rb"})
    result = run_post(write_raw(tmp_path, data))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = expected_figures(swap)
    assert figures["span_mhz"] == pytest.approx(expected["span_mhz"], rel=1e-4)
    assert figures["fmax_mhz"] == pytest.approx(expected["fmax_mhz"], rel=1e-4)
    assert figures["nl_pct"] == pytest.approx(expected["nl_pct"], rel=2e-3)


def test_environment_gives_folder_and_supply(tmp_path, known_raw):
    write_raw(tmp_path, known_raw)
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["span_mhz"] == pytest.approx(14.4, rel=1e-4)


# FAULTS

@pytest.mark.parametrize("damage", ["no file", "missing vector", "truncated", "garbled header",
                                    "stalled ring", "other plan", "no supply"])
def test_fault_exits_with_reason(tmp_path, known_raw, damage):
    args = None
    if damage == "missing vector":
        write_raw(tmp_path, rename_in_header(known_raw, {b"v(rb4)": b"v(rq4)"}))
    elif damage == "truncated":
        write_raw(tmp_path, known_raw[:len(known_raw) // 2])
    elif damage == "garbled header":
        write_raw(tmp_path, known_raw.replace(b"No. Points:", b"No. Po\x00\x00s:", 1))
    elif damage == "stalled ring":
        write_raw(tmp_path, known_raw)
        plot = periods.read_raw(tmp_path / "core_vf.raw")
        vectors = {name: plot.vector(name) for name in plot.names[1:]}
        vectors["v(rb3)"] = np.zeros_like(plot.time)
        periods.write_raw(tmp_path / "core_vf.raw", plot.time, vectors)
    elif damage == "other plan":
        # the pins swapped, as if the stimulus came from another plan
        write_raw(tmp_path, rename_in_header(known_raw, {b"v(inp_drv)": b"v(xx_drv)",
                                                         b"v(inn_drv)": b"v(inp_drv)"}))
        path = tmp_path / "core_vf.raw"
        path.write_bytes(rename_in_header(path.read_bytes(), {b"v(xx_drv)": b"v(inn_drv)"}))
    elif damage == "no supply":
        write_raw(tmp_path, known_raw)
        args = ["--dir", str(tmp_path)]
    result = run_post(tmp_path, args)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not re.search(r"^\S+ = ", result.stdout, re.MULTILINE)
