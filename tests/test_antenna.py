# ---------------------------------------------------------------------------
# test_antenna.py    antenna report reading and drawn-cell discovery
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from kitrac import antenna

CASES = Path(__file__).parent / "cases" / "antenna"


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
def test_clean_report_lists_every_rule_at_zero():
    assert antenna.violations(CASES / "clean.lyrdb", "opamp_core") == {"Ant.a": 0, "Ant.b_Metal1": 0}


def test_one_violation_is_counted_under_its_rule():
    found = antenna.violations(CASES / "one_violation.lyrdb", "opamp_core")
    assert found == {"Ant.a": 0, "Ant.b_Metal1": 1}


@pytest.mark.parametrize("name", ["truncated.lyrdb", "no_items.lyrdb", "unknown_rule.lyrdb", "missing.lyrdb"])
def test_broken_or_missing_report_fails(name):
    with pytest.raises(antenna.AntennaError):
        antenna.violations(CASES / name, "opamp_core")


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.violations(CASES / "clean.lyrdb", "comparator")


# ---------------------------------------------------------------------------
# Runs, with the deck replaced by a stand-in
# ---------------------------------------------------------------------------
class Deck:
    """Stands in for the kit's deck: copies a case report into the run
    folder and exits as the deck does."""

    def __init__(self, monkeypatch, report, code):
        self.report, self.code = report, code
        monkeypatch.setattr(antenna.subprocess, "run", self)

    def __call__(self, command, **_):
        folder = Path(next(word for word in command if word.startswith("--run_dir=")).split("=", 1)[1])
        if self.report:
            (folder / "opamp_core_opamp_core_antenna.lyrdb").write_text((CASES / self.report).read_text())
        return subprocess.CompletedProcess(command, self.code)


@pytest.fixture
def layout(tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    (kit / antenna.DECK).parent.mkdir(parents=True)
    (kit / antenna.DECK).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    gds = tmp_path / "opamp_core.gds"
    gds.write_bytes(b"\0")
    return gds


def test_clean_run_passes(monkeypatch, tmp_path, layout):
    Deck(monkeypatch, "clean.lyrdb", 0)
    found = antenna.check("opamp_core", layout, tmp_path / "run")
    assert sum(found.values()) == 0


def test_violation_is_read_although_the_deck_exits_1(monkeypatch, tmp_path, layout):
    Deck(monkeypatch, "one_violation.lyrdb", 1)
    assert antenna.check("opamp_core", layout, tmp_path / "run")["Ant.b_Metal1"] == 1


def test_run_without_report_fails(monkeypatch, tmp_path, layout):
    Deck(monkeypatch, None, 0)
    with pytest.raises(antenna.AntennaError):
        antenna.check("opamp_core", layout, tmp_path / "run")


def test_failed_deck_with_clean_report_fails(monkeypatch, tmp_path, layout):
    Deck(monkeypatch, "clean.lyrdb", 1)
    with pytest.raises(antenna.AntennaError):
        antenna.check("opamp_core", layout, tmp_path / "run")


def test_missing_deck_fails(monkeypatch, tmp_path, layout):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(antenna.AntennaError):
        antenna.check("opamp_core", layout, tmp_path / "run")


def test_main_fails_on_a_violation(monkeypatch, tmp_path, layout):
    config = tmp_path / "opamp.toml"
    config.write_text(f'[library]\ncells = ["opamp_core"]\nlayout = "{layout.parent}/{{cell}}.gds"\n')
    Deck(monkeypatch, "one_violation.lyrdb", 1)
    assert antenna.main([str(config), "--out", str(tmp_path / "run")]) == 1
    Deck(monkeypatch, "clean.lyrdb", 0)
    assert antenna.main([str(config), "--out", str(tmp_path / "run")]) == 0


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------
def test_drawn_cells_of_the_configurations(tmp_path):
    library = tmp_path / "opamp.toml"
    library.write_text('[library]\ncells = ["opamp_core"]\nlayout = "build/gds/{cell}.gds"\n')
    per_cell = tmp_path / "filter.toml"
    per_cell.write_text('[library]\ncells = ["opamp_core", "gm_bias"]\n'
                        '[[cell]]\nname = "opamp_core"\nlayout = "build/gds/opamp_core.gds"\n')
    assert antenna.drawn_cells([library, per_cell]) == {"opamp_core": "build/gds/opamp_core.gds"}


def test_no_drawn_cell_fails(tmp_path):
    config = tmp_path / "models.toml"
    config.write_text('[library]\ncells = ["gm_bias"]\n')
    assert antenna.main([str(config), "--out", str(tmp_path / "run")]) == 1


def test_project_lists_the_drawn_opamp():
    configs = [path for path in (antenna.ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")]
    assert "opamp_core" in antenna.drawn_cells(configs)
