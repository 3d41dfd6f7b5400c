# ---------------------------------------------------------------------------
# conftest.py    stand-in ngspice for the bench runner
# ---------------------------------------------------------------------------
import pytest

from kitrac import bench


class Done:
    returncode = 0


@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    """Factory of a Run whose ngspice answers deck number n with answer(n),
    plus the iteration and reset lines that the count reads."""

    def make(answer):
        run = object.__new__(bench.Run)
        run.folder, run.count, run.vdd = tmp_path, 0, 1.2
        run.header = run.netlist = tmp_path / "empty.spice"
        run.header.write_text("")
        decks = []

        def ngspice(command, cwd, stdout, **_):
            deck = (cwd / command[-1]).read_text()
            decks.append((command[-1], deck))
            resets = deck.count("\nreset\n")
            stdout.write(answer(len(decks)))
            stdout.write("Total iterations = 5\n" * (resets + 1) + "Reset re-loads circuit\n" * resets)
            return Done()

        monkeypatch.setattr(bench.subprocess, "run", ngspice)
        return run, decks

    return make
