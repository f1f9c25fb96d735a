import klayout.db as db
import pytest

from scripts import check_capm


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mim_case")
    for (layer, datatype), (left, bottom, right, top_edge) in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def count(path):
    _, _, found = check_capm.markers(str(path))
    return {name: len(edges) for name, edges in found.items()}


def test_clean_field_passes(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", [
        (check_capm.CAPM, (0, 0, 10, 10)),
        ((66, 20), (12, 0, 14, 10)),
        ((68, 20), (-5, -5, 15, 15)),
    ])
    found = count(gds)
    assert sum(found.values()) == 0
    assert check_capm.main([str(gds)]) == 0


def test_poly_bar_under_plate_fails(tmp_path):
    # one resistor bar under the plate: its two long edges are inside
    gds = write_gds(tmp_path / "bar.gds", [
        (check_capm.CAPM, (0, 0, 10, 10)),
        ((66, 20), (4, 2, 4.35, 8)),
    ])
    found = count(gds)
    assert found["poly"] == 4
    assert sum(found.values()) == 4
    assert check_capm.main([str(gds)]) == 1


def test_straddling_metal1_and_li_fail(tmp_path):
    gds = write_gds(tmp_path / "straddle.gds", [
        (check_capm.CAPM, (0, 0, 10, 10)),
        ((68, 20), (8, 4, 12, 5)),
        ((67, 20), (-2, 6, 3, 7)),
    ])
    found = count(gds)
    assert found["m1"] == 3
    assert found["li"] == 3
    assert found["poly"] == 0


def test_edge_on_plate_edge_is_allowed(tmp_path):
    gds = write_gds(tmp_path / "flush.gds", [
        (check_capm.CAPM, (0, 0, 10, 10)),
        ((65, 20), (10, 0, 12, 10)),
    ])
    assert sum(count(gds).values()) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        check_capm.markers(str(tmp_path / "absent.gds"))


def test_layout_without_mim_fails(tmp_path):
    gds = write_gds(tmp_path / "nomim.gds", [((66, 20), (0, 0, 1, 1))])
    with pytest.raises(SystemExit):
        check_capm.markers(str(gds))
