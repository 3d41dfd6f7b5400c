# ---------------------------------------------------------------------------
# antenna.py    kit antenna deck on every drawn cell
# ---------------------------------------------------------------------------
"""Run the kit's KLayout antenna deck on every drawn cell of the sign-off
configurations, and fail on a violation, a missing report or one that
cannot be read. signoff checks no antennas on a drawn block."""
import argparse
import os
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
TIMEOUT_S = 600


class AntennaError(Exception):
    """The deck did not run, or its report is missing or cannot be read."""


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------
def drawn_cells(configs):
    """{cell: layout path} of every cell with a layout in the configurations."""
    cells = {}
    for config in configs:
        try:
            data = tomllib.loads(Path(config).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise AntennaError(f"cannot read {config}: {error}") from None
        library = data.get("library", {})
        layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
        for cell in data.get("cell", []):
            layouts[cell["name"]] = cell.get("layout", layouts.get(cell["name"], library.get("layout", "")))
        for name, layout in layouts.items():
            if layout:
                cells[name] = layout.replace("{cell}", name)
    return cells


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def violations(report, cell):
    """{rule: markers} of a KLayout report database; every rule of the deck
    is listed, with zero where it found nothing."""
    try:
        root = ElementTree.parse(report).getroot()
    except OSError:
        raise AntennaError(f"no antenna report {report}") from None
    except ElementTree.ParseError as error:
        raise AntennaError(f"{report} cannot be read: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{report} is not a report database")
    if root.findtext("top-cell") != cell:
        raise AntennaError(f"{report} reports cell {root.findtext('top-cell')!r}, not {cell}")
    rules = [category.findtext("name") for category in root.findall("./categories/category")]
    if not rules or not all(rules):
        raise AntennaError(f"{report} lists no antenna rules")
    found = dict.fromkeys(rules, 0)
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report} has no items section")
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'\"")
        if rule not in found:
            raise AntennaError(f"{report} has a marker of unknown rule {rule!r}")
        found[rule] += 1
    return found


def check(cell, layout, folder):
    """Run the deck on one cell on one thread and return its violations."""
    deck = Path(os.environ.get("PDK_ROOT", "")) / DECK
    if not deck.is_file():
        raise AntennaError(f"no antenna deck at {deck}; PDK_ROOT must hold ihp-sg13g2")
    if not Path(layout).is_file():
        raise AntennaError(f"no layout {layout} for {cell}")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(deck), f"--path={Path(layout).resolve()}", f"--topcell={cell}", "--antenna_only",
               "--mp=1", f"--run_dir={folder.resolve()}"]
    log = folder / "antenna.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"the antenna deck ran over {TIMEOUT_S} s on {cell}; see {log}") from None
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{len(reports)} antenna reports in {folder}, one expected "
                           f"(the deck exited {done.returncode}); see {log}")
    found = violations(reports[0], cell)

    # The deck exits 1 when it finds violations, so only an exit without
    # any marker in its report is a failure to run.
    if done.returncode != 0 and not sum(found.values()):
        raise AntennaError(f"the antenna deck exited {done.returncode} on {cell} with a clean report; see {log}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="*", help="sign-off configurations (default: signoff/*.toml)")
    parser.add_argument("--out", default="build/antenna", help="run folder, one subfolder a cell")
    args = parser.parse_args(argv)
    configs = args.configs or sorted(path for path in (ROOT / "signoff").glob("*.toml")
                                     if not path.name.endswith(".limits.toml"))
    status = 0
    try:
        cells = drawn_cells(configs)
        if not cells:
            raise AntennaError("no drawn cell in the configurations")
        for cell, layout in sorted(cells.items()):
            found = check(cell, layout, Path(args.out) / cell)
            markers = sum(found.values())
            print(f"antenna {cell}: {markers} violations over {len(found)} rules")
            for rule, count in found.items():
                if count:
                    print(f"  {rule}: {count}")
            status |= markers > 0
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
