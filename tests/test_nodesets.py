# ---------------------------------------------------------------------------
# test_nodesets.py    operating points written back as nodesets
# ---------------------------------------------------------------------------
import pytest

from kitrac import bench

RAW = """Title: * filter_op at tt
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(xcore.g1p)\tvoltage
\t1\tv(outp)\tvoltage
\t2\tv(n.xcore.xm1.nsg13_lv_nmos#gp)\tvoltage
\t3\ti(vsup)\tcurrent
\t4\tv(vdd)\tvoltage
Values:
 0\t3.979e-01
\t3.990e-01
\t1.1e-01
\t-3.9e-03
\t1.2
"""


def write(path, text):
    path.write_text(text)
    return path


def test_node_voltages_without_inner_nodes(tmp_path):
    voltages = bench.operating_point(write(tmp_path / "op.raw", RAW))
    assert voltages == {"xcore.g1p": pytest.approx(0.3979), "outp": pytest.approx(0.399), "vdd": pytest.approx(1.2)}


@pytest.mark.parametrize("old, new", [("\t1.2\n", ""), ("\t1.2", "\tx"), ("Values:", "Points:")])
def test_short_or_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(bench.BenchError):
        bench.operating_point(write(tmp_path / "op.raw", RAW.replace(old, new)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.operating_point(tmp_path / "op.raw")


def evaluate(expression, params):
    """ngspice's a ? b : c, nested to the right, in Python's order."""
    expression = expression.strip()
    if expression.startswith("("):
        expression = expression[1:-1]
    if "?" not in expression:
        return float(expression)
    condition, rest = expression.split("?", 1)
    chosen, other = rest.split(":", 1)
    return float(chosen) if eval(condition, {}, params) else evaluate(other, params)


def test_each_setting_picks_its_own_value():
    cases = [("u2v > 0.5", {"a": 0.30, "b": 1.0}), ("u1v > 0.5", {"a": 0.20, "b": 1.0}), ("u1v < 0.5", {"a": 0.10})]
    lines = bench.nodeset_lines(cases)
    assert len(lines) == 1 and lines[0].startswith(".nodeset v(a)=")
    expression = lines[0].split("=", 1)[1].strip("{}")
    assert evaluate(expression, {"u1v": 1, "u2v": 1}) == pytest.approx(0.30)
    assert evaluate(expression, {"u1v": 1, "u2v": 0}) == pytest.approx(0.20)
    assert evaluate(expression, {"u1v": 0, "u2v": 0}) == pytest.approx(0.10)


def test_setting_cases_run_from_the_widest():
    cases = bench.setting_cases(("5mhz", "20mhz"))
    assert [condition for condition, _ in cases] == ["u2v > 0.5", "u1v < 0.5"]
    assert cases[0][1] == ["alterparam u1v=1", "alterparam u2v=1", "reset"]
    assert cases[1][1] == ["alterparam u1v=0", "alterparam u2v=0", "reset"]


# ---------------------------------------------------------------------------
# Settings switched at the sources, and reset after a transient op
# ---------------------------------------------------------------------------
@pytest.fixture
def stand_in_run(stand_in_ngspice):
    return lambda transient_op: stand_in_ngspice(
        lambda number: "Note: Transient op started\n" if transient_op(number) else "")


def test_settings_switch_at_the_sources(stand_in_run):
    run, decks = stand_in_run(lambda number: False)
    run.simulate("filter_ac", ["filter_ac.cir"], {}, [])
    assert [name for name, _ in decks] == ["filter_ac.sp"]
    assert "alter @vu2[dc] = supply" in decks[0][1] and "\nreset\n" not in decks[0][1]


def test_transient_op_runs_the_deck_again_with_resets(stand_in_run):
    run, decks = stand_in_run(lambda number: number == 1)
    run.simulate("filter_noise", ["filter_noise.cir"], {}, [])
    assert [name for name, _ in decks] == ["filter_noise.sp", "filter_noise_reset.sp"]
    again = decks[1][1]
    assert "alter @vu" not in again
    for setting in ("u1v", "u2v"):
        assert f"alterparam {setting}=1\nrusage totiter\nreset\nnoise v(outp,outn)" in again
    assert bench.shared_loads(again) == []
