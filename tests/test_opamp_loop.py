# ---------------------------------------------------------------------------
# test_opamp_loop.py    margin lines of opamp_loop on known loops
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "opamp_loop.sp"
START = "* margin at every fall of |T| through 1"
END = "* end of margin"
FIGURE = re.compile(r"(?m)^(pm|falls|ugb) = (\S+)\s*$")


def margin_lines():
    """The deck's own margin lines, between its two marker comments."""
    lines = DECK.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == START]
    ends = [k for k, line in enumerate(lines) if line.strip() == END]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], "margin markers of opamp_loop.sp"
    return lines[starts[0] + 1:ends[0]]


def sweep():
    """The deck's loop sweep, so the known loops are sampled as its loops are."""
    found = set(re.findall(r"(?m)^\s*ac (dec \S+ \S+ \S+)\s*$", DECK.read_text()))
    assert len(found) == 1, f"one loop sweep expected in opamp_loop.sp, found {sorted(found)}"
    return found.pop()


def margin(tmp_path, loop):
    """pm, falls and ugb of the deck's margin lines on a loop given as ngspice vector lines of fr."""
    deck = ["margin of a known loop", "vone one 0 dc 0 ac 1", "rone one 0 1",
            ".control", "set num_threads=1", f"ac {sweep()}", "let fr = real(frequency)", *loop,
            *margin_lines(),
            'echo "pm = $&pml"', 'echo "falls = $&falls"', 'echo "ugb = $&fu"', ".endc", ".end"]
    (tmp_path / "margin.sp").write_text("\n".join(deck) + "\n")
    assert shutil.which("ngspice"), "ngspice is not installed"
    run = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    assert run.returncode == 0 and set(figures) == {"pm", "falls", "ugb"}, run.stdout + run.stderr
    return figures


# ---------------------------------------------------------------------------
# Known loops
# ---------------------------------------------------------------------------
def test_three_poles_past_180_degrees_give_a_negative_margin(tmp_path):
    # gain 1000 and three poles at 1 MHz: |T| = 1 at 9.95 MHz, phase -252.8 deg
    figures = margin(tmp_path, ["let pole = 1 + j(fr/1e6)", "let tl = 1000/(pole*pole*pole)"])
    assert figures["pm"] == pytest.approx(-72.8, abs=0.5)
    assert figures["pm"] < 50
    assert figures["falls"] == 1
    assert figures["ugb"] == pytest.approx(9.95e6, rel=0.01)


def test_one_pole_gives_90_degrees(tmp_path):
    figures = margin(tmp_path, ["let tl = 1000/(1 + j(fr/1e5))"])
    assert figures["pm"] == pytest.approx(90.0, abs=0.5)
    assert figures["falls"] == 1
    assert figures["ugb"] == pytest.approx(1e8, rel=0.01)


def test_the_least_of_two_falls_is_the_margin(tmp_path):
    # falls at 11.5 MHz (130 deg), rises behind a double zero at 30 MHz and
    # falls again at 3.09 GHz (52.6 deg) behind three poles at 1 GHz
    loop = ["let zero = 1 + j(fr/3e7)", "let pole = 1 + j(fr/1e9)",
            "let tl = 1e3*zero*zero/((1 + j(fr/1e4))*pole*pole*pole)"]
    figures = margin(tmp_path, loop)
    assert figures["falls"] == 2
    assert figures["pm"] == pytest.approx(52.6, abs=0.5)
    assert figures["ugb"] == pytest.approx(3.09e9, rel=0.01)
