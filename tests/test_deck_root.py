# ---------------------------------------------------------------------------
# test_deck_root.py    project root in decks under a path with capitals
# ---------------------------------------------------------------------------
from kitrac import bench


def deck_run(stand_in_ngspice, folder):
    run, _ = stand_in_ngspice(lambda number: "")
    folder.mkdir()
    run.folder = folder
    return run


def test_the_cosim_image_is_reached_through_a_lower_case_link(stand_in_ngspice, tmp_path):
    run = deck_run(stand_in_ngspice, tmp_path / "Run_Folder")
    text = run.deck("calibration", ["calibration.sp"], {}).read_text()
    assert 'sim_args=["root/build/cosim/kitrac_cal_cosim.vvp"]' in text
    assert "$ROOT" not in text and str(bench.ROOT) + "/build" not in text
    assert (run.folder / "root").resolve() == bench.ROOT.resolve()


def test_a_link_to_another_root_is_replaced(stand_in_ngspice, tmp_path):
    run = deck_run(stand_in_ngspice, tmp_path / "Run")
    (run.folder / "root").symlink_to(tmp_path, target_is_directory=True)
    run.deck("whole", ["whole.cir"], {})
    assert (run.folder / "root").resolve() == bench.ROOT.resolve()
    run.deck("whole", ["whole.cir"], {})
    assert (run.folder / "root").resolve() == bench.ROOT.resolve()
