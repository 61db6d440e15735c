import gdstk
import pytest

from adsel.template import TableError, load_layers, load_template


def test_real_tables_load():
    template, layers = load_template(), load_layers()
    assert template["cell_height"] == 5.44 and template["site_width"] == 0.46
    assert layers["li1"] == (67, 20) and layers["met1"] == (68, 20)


def test_garbled_template_row_fails_with_its_line(tmp_path):
    path = tmp_path / "template.csv"
    path.write_text("key,value_um,source\ncell_height,5.44,a\nsite_width,0.4x6,b\n")
    with pytest.raises(TableError, match=":3: garbled row"):
        load_template(path)


def test_garbled_layer_row_fails_with_its_line(tmp_path):
    path = tmp_path / "layers.csv"
    path.write_text("name,gds_layer,gds_datatype,purpose\nli1,67,20,drawing\nmet1,sixty-eight,20,drawing\n")
    with pytest.raises(TableError, match=":3: garbled row"):
        load_layers(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_template(tmp_path / "absent.csv")


def test_pin_size_is_the_smallest_li1_pin_of_the_hd_neighbours(kit):
    hd = kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    cells = {cell.name: cell for cell in gdstk.read_gds(str(hd)).cells}
    pin = load_layers()["li1.pin"]
    sides = []
    for name in ("einvp_4", "einvn_4", "mux2i_2", "mux4_4"):
        shapes = [p for p in cells[f"sky130_fd_sc_hd__{name}"].polygons if (p.layer, p.datatype) == pin]
        assert shapes, name
        for shape in shapes:
            (x0, y0), (x1, y1) = shape.bounding_box()
            sides += [x1 - x0, y1 - y0]
    assert min(sides) == pytest.approx(load_template()["pin_size"], abs=1e-6)
