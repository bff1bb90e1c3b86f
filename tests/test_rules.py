"""Short cases for layout/rules.py on small layouts with known answers."""

import importlib.util
from pathlib import Path

import klayout.db as db   # installed by .ci/run from requirements.txt; a missing module fails
import pytest

spec = importlib.util.spec_from_file_location("rules", Path(__file__).resolve().parents[1] / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def gds(tmp_path, shapes, name="t.gds"):
    """shapes: [(layer name, x1, y1, x2, y2) in um]."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_lub_known_distance(tmp_path):
    # N+ 1 x 1 um at the origin; a tie 10 um to its right: the far corner is ~11 um away
    path = gds(tmp_path, [("Activ", 0, 0, 1, 1), ("Activ", 11, 0, 12, 1), ("pSD", 10.8, -0.2, 12.2, 1.2)])
    layout, top = rules.load(path)
    assert rules.lub_max_um(layout, top) == pytest.approx(11.0, abs=0.05)


def test_lub_nearer_tie_wins_in_both_orders(tmp_path):
    for near, far in ((3, 30), (30, 3)):
        path = gds(tmp_path, [("Activ", 0, 0, 1, 1), ("Activ", 1 + near, 0, 2 + near, 1),
                              ("pSD", 1 + near, 0, 2 + near, 1), ("Activ", -far - 1, 0, -far, 1),
                              ("pSD", -far - 1, 0, -far, 1)])
        layout, top = rules.load(path)
        assert rules.lub_max_um(layout, top) == pytest.approx(min(near, far) + 1, abs=0.05)


def test_lub_ignores_n_plus_inside_a_well(tmp_path):
    path = gds(tmp_path, [("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2), ("Activ", 40, 0, 41, 1),
                          ("pSD", 40, 0, 41, 1)])
    layout, top = rules.load(path)
    assert rules.lub_max_um(layout, top) == 0.0


def test_lub_without_any_tie_fails(tmp_path):
    layout, top = rules.load(gds(tmp_path, [("Activ", 0, 0, 1, 1)]))
    with pytest.raises(ValueError):
        rules.lub_max_um(layout, top)


def test_wide_space_known_answer(tmp_path):
    # a 0.5 um wide Metal1 line and a thin one 0.25 um beside it over 3 um: space 0.25, rule 0.22
    path = gds(tmp_path, [("Metal1", 0, 0, 3, 0.5), ("Metal1", 0, 0.75, 3, 0.91)])
    layout, top = rules.load(path)
    found = rules.wide_spaces(layout, top)
    assert min(f[1] for f in found) == pytest.approx(0.25, abs=1e-6)
    assert all(f[2] == pytest.approx(0.22) for f in found if f[0] == "Metal1")


def test_wide_space_counts_only_wide_lines_and_long_runs(tmp_path):
    # two thin lines 0.2 um apart: no wide line, nothing found; a wide line with a 0.5 um run: none
    path = gds(tmp_path, [("Metal2", 0, 0, 3, 0.2), ("Metal2", 0, 0.4, 3, 0.6),
                          ("Metal3", 0, 0, 3, 0.6), ("Metal3", 1, 0.8, 1.5, 1.0)])
    layout, top = rules.load(path)
    assert rules.wide_spaces(layout, top) == []


def test_wide_space_violation_on_metal2(tmp_path):
    path = gds(tmp_path, [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.7, 5, 0.9)])
    layout, top = rules.load(path)
    (layer, space, rule), = {(f[0], round(f[1], 6), f[2]) for f in rules.wide_spaces(layout, top)}
    assert (layer, space, rule) == ("Metal2", 0.2, 0.24)


def test_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        rules.load(tmp_path / "absent.gds")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    with pytest.raises(ValueError):
        rules.load(bad)
    with pytest.raises(ValueError):
        rules.load(gds(tmp_path, [("Metal1", 0, 0, 1, 1)]), "NOCELL")
