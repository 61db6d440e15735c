import pytest

from adsel.area import AREA_LIMIT, AreaError, area_rows, judged, macro_size, table
from adsel.cells import CellInfo
from adsel.runs import pending_problems, read_pending

OURS = "adsel_sc_dh__mux2i_2"
HD = "sky130_fd_sc_hd__mux2i_2"
PREFIX = "adsel:area:"


def macro(name, width, height):
    return f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n"


@pytest.fixture
def lefs(tmp_path):
    """Writes our LEF at the given width and an hd LEF of 4.00 x 2.72 um (10.88 um2)."""
    def write(width, ours=OURS):
        (tmp_path / f"{ours}.lef").write_text(macro(ours, width, "5.440"))
        kit = tmp_path / "kit.lef"
        kit.write_text(macro(HD, "4.000", "2.720"))
        return area_rows({ours: CellInfo(ours, "Y", ("A0", "A1", "S"), "", "", HD, "central")}, tmp_path, kit)
    return write


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# FIGURES WORSE THAN THE KIT'S\n" + "".join(row + "\n" for row in rows))
    return read_pending(path)


# ALLOWANCE
@pytest.mark.parametrize("width, past", [("2.495", False), ("2.500", False), ("2.505", True)])
def test_area_at_and_one_grid_step_past_the_limit(lefs, tmp_path, width, past):
    assert AREA_LIMIT == 1.25
    rows = lefs(width)
    # 2.50 x 5.44 um is 13.60 um2, 1.25 times 10.88
    assert judged(rows)["mux2i_2"][0] == past
    problems = pending_problems(PREFIX, judged(rows), pending(tmp_path))
    with_row = pending_problems(PREFIX, judged(rows), pending(tmp_path, "adsel:area:mux2i_2    larger than hd"))
    if past:
        assert problems == [f"mux2i_2: {float(width) * 5.44:.2f} um2 is {float(width) * 5.44 / 10.88:.3f} times {HD}'s "
                            f"10.88, past 1.25, and signoff/pending has no adsel:area:mux2i_2"]
        assert with_row == []
    else:
        assert problems == []
        assert with_row == [f"adsel:area:mux2i_2: on signoff/pending but {float(width) * 5.44:.2f} um2 is "
                            f"{float(width) * 5.44 / 10.88:.3f} times {HD}'s 10.88, within 1.25"]


def test_area_row_with_no_reason_fails(lefs, tmp_path):
    problems = pending_problems(PREFIX, judged(lefs("3.000")), pending(tmp_path, "adsel:area:mux2i_2"))
    assert problems == ["adsel:area:mux2i_2: on signoff/pending with no reason"]


def test_area_row_for_no_listed_cell_fails(lefs, tmp_path):
    problems = pending_problems(PREFIX, judged(lefs("2.000")), pending(tmp_path, "adsel:area:mux4_4    not drawn"))
    assert problems == ["adsel:area:mux4_4: on signoff/pending but names no cell of this run"]


def test_table_marks_the_allowance(lefs):
    assert table(lefs("2.505")).splitlines()[-1].endswith("| 1.25 | past |")
    assert table(lefs("2.500")).splitlines()[-1].endswith("| 1.25 | within |")


# MISSING OR GARBLED INPUT
def test_missing_lef_fails(tmp_path):
    (tmp_path / "kit.lef").write_text(macro(HD, "4.000", "2.720"))
    with pytest.raises(AreaError, match=f"no LEF of {OURS}"):
        area_rows({OURS: CellInfo(OURS, "Y", (), "", "", HD, "central")}, tmp_path, tmp_path / "kit.lef")


def test_neighbour_missing_from_the_kit_lef_fails(tmp_path):
    (tmp_path / f"{OURS}.lef").write_text(macro(OURS, "2.760", "5.440"))
    (tmp_path / "kit.lef").write_text(macro("sky130_fd_sc_hd__inv_1", "1.380", "2.720"))
    with pytest.raises(AreaError, match=f"no MACRO {HD}"):
        area_rows({OURS: CellInfo(OURS, "Y", (), "", "", HD, "central")}, tmp_path, tmp_path / "kit.lef")


def test_empty_cell_list_fails(tmp_path):
    (tmp_path / "kit.lef").write_text(macro(HD, "4.000", "2.720"))
    with pytest.raises(AreaError, match="lists no cell"):
        area_rows({}, tmp_path, tmp_path / "kit.lef")


@pytest.mark.parametrize("size", ["SIZE 0.000 BY 5.440 ;", "SIZE 2.760 5.440 ;"])
def test_zero_or_garbled_size_fails(size):
    lef = f"MACRO a\n  {size}\nEND a\n"
    with pytest.raises(AreaError, match="SIZE"):
        macro_size(lef, "a", "t")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no pending list"):
        read_pending(tmp_path / "pending")
