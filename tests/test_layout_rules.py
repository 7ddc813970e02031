import klayout.db as db
import pytest

from layout import rules

LAYERS = rules.kit_layers()
DBU = 0.001


def draw(path, shapes, cell="top"):
    """Write a GDS with one cell holding rectangles (layer key, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for key, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[key])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def nmos(x, y):
    return ("activ", x, y, x + 2, y + 1)


def ptap(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def metal_pair(layer, x, y, width, length, space):
    """Two lines of one width, side by side along y."""
    return [(layer, x, y, x + width, y + length),
            (layer, x + width + space, y, x + 2 * width + space, y + length)]


def figures(path, cell="top"):
    results = rules.measure(path, cell)
    values = {}
    for name, (line, passed) in results.items():
        text = line.split(" = ", 1)[1]
        values[name] = (None if text.startswith("none") else float(text), passed)
    return values


def clean_shapes():
    shapes = [nmos(0, 0), nmos(10, 0)] + ptap(5, 5)
    shapes += [("nwell", 30, 0, 40, 10), ("activ", 32, 2, 34, 3), ("psd", 31, 1, 35, 4)]
    shapes += metal_pair("metal1", 0, 20, 0.5, 5, 0.3)
    shapes += metal_pair("metal2", 0, 40, 12, 15, 0.7)
    shapes += metal_pair("metal3", 0, 60, 1, 5, 0.3)
    shapes += metal_pair("topmetal2", 0, 100, 6, 60, 5.5)
    return shapes


def test_clean_layout_passes(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", clean_shapes())
    values = figures(path)
    assert values["lu_b"][0] == pytest.approx(7.81, abs=0.01)
    assert values["m1_e"][0] == pytest.approx(0.08, abs=1e-6)
    assert values["m1_f"][0] is None
    assert values["mn_e"][0] == pytest.approx(0.06, abs=1e-6)
    assert values["mn_f"][0] == pytest.approx(0.1, abs=1e-6)
    assert values["tm2_br"][0] == pytest.approx(0.5, abs=1e-6)
    assert all(passed for _, passed in values.values())
    assert rules.main([path, "--cell", "top"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rules: PASS"


def test_lu_b_distance(tmp_path):
    # the far corner of the N+ area is 25 um from the tie's nearest corner
    shapes = [("activ", 0, 0, 1, 1)] + ptap(15, 20)
    path = draw(tmp_path / "lu.gds", shapes + metal_pair("metal1", 0, 40, 0.2, 2, 0.2))
    value, passed = figures(path)["lu_b"]
    assert value == pytest.approx(25.0, abs=0.1)
    assert not passed
    assert rules.main([path, "--cell", "top"]) == 1


def test_lu_b_inside_area(tmp_path):
    # the farthest point lies inside a long N+ strip, halfway between two ties
    shapes = [("activ", 0, 0, 60, 1)] + ptap(-2, 0) + ptap(61, 0)
    path = draw(tmp_path / "strip.gds", shapes + metal_pair("metal1", 0, 40, 0.2, 2, 0.2))
    value, passed = figures(path)["lu_b"]
    assert value == pytest.approx(31.0, abs=0.05)
    assert not passed


def test_lu_b_ignores_nwell(tmp_path):
    shapes = [nmos(0, 0)] + ptap(3, 0) + [("activ", 100, 0, 101, 1), ("nwell", 99, -1, 102, 2)]
    path = draw(tmp_path / "well.gds", shapes + metal_pair("metal1", 0, 40, 0.2, 2, 0.2))
    value, passed = figures(path)["lu_b"]
    assert value == pytest.approx(3.0, abs=0.05)
    assert passed


def test_lu_b_through_hierarchy(tmp_path):
    # the N+ areas sit in a child cell placed twice, the tie in the top cell
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    child = layout.create_cell("device")
    child.shapes(layout.layer(*LAYERS["activ"])).insert(db.DBox(0, 0, 2, 1))
    for offset in (0, 30):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(offset, 0))))
    for key, x1, y1, x2, y2 in ptap(-4, 0) + metal_pair("metal1", 0, 40, 0.2, 2, 0.2):
        top.shapes(layout.layer(*LAYERS[key])).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / "hierarchy.gds")
    layout.write(path)
    value, passed = figures(path)["lu_b"]
    assert value == pytest.approx(35.0, abs=0.05)
    assert not passed


def test_lu_b_no_tie(tmp_path):
    path = draw(tmp_path / "untied.gds", [nmos(0, 0)] + metal_pair("metal1", 0, 40, 0.2, 2, 0.2))
    value, passed = figures(path)["lu_b"]
    assert value == float("inf")
    assert not passed


@pytest.mark.parametrize("rule, layer, width, length, space, margin", [
    ("m1_e", "metal1", 0.5, 5, 0.2, -0.02),
    ("m1_f", "metal1", 11, 12, 0.45, -0.15),
    ("mn_e", "metal4", 0.5, 3, 0.2, -0.04),
    ("mn_f", "metal2", 12, 15, 0.5, -0.1),
    ("tm2_br", "topmetal2", 6, 60, 4.0, -1.0),
])
def test_spacing_violation(tmp_path, rule, layer, width, length, space, margin):
    shapes = [nmos(0, -20)] + ptap(3, -20) + metal_pair(layer, 0, 0, width, length, space)
    path = draw(tmp_path / f"{rule}.gds", shapes)
    value, passed = figures(path)[rule]
    assert value == pytest.approx(margin, abs=1e-6)
    assert not passed
    assert rules.main([path, "--cell", "top"]) == 1


def test_narrow_or_short_lines_are_exempt(tmp_path):
    # 0.3 um wide lines, and wide lines over a 1 um run, only meet the plain space
    shapes = [nmos(0, -20)] + ptap(3, -20)
    shapes += metal_pair("metal1", 0, 0, 0.3, 5, 0.18)
    shapes += metal_pair("metal2", 0, 10, 2, 1, 0.21)
    path = draw(tmp_path / "exempt.gds", shapes)
    values = figures(path)
    assert values["m1_e"][0] is None
    assert values["mn_e"][0] is None


def test_wide_line_beside_narrow_line(tmp_path):
    shapes = [nmos(0, -20)] + ptap(3, -20)
    shapes += [("metal3", 0, 0, 1, 4), ("metal3", 1.2, 0, 1.36, 4)]
    path = draw(tmp_path / "mixed.gds", shapes)
    assert figures(path)["mn_e"][0] == pytest.approx(-0.04, abs=1e-6)


@pytest.mark.parametrize("order", [(0.23, 0.28), (0.28, 0.23)])
def test_worst_spacing_in_both_orders(tmp_path, order):
    shapes = [nmos(0, -20)] + ptap(3, -20)
    shapes += metal_pair("metal2", 0, 0, 1, 4, order[0])
    shapes += metal_pair("metal2", 10, 0, 1, 4, order[1])
    path = draw(tmp_path / "two.gds", shapes)
    assert figures(path)["mn_e"][0] == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("layers", [("metal2", "metal5"), ("metal5", "metal2")])
def test_worst_layer_in_both_orders(tmp_path, layers):
    shapes = [nmos(0, -20)] + ptap(3, -20)
    shapes += metal_pair(layers[0], 0, 0, 1, 4, 0.26)
    shapes += metal_pair(layers[1], 0, 10, 1, 4, 0.3)
    path = draw(tmp_path / "layers.gds", shapes)
    assert figures(path)["mn_e"][0] == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("distances", [(12, 18), (18, 12)])
def test_worst_lu_b_in_both_orders(tmp_path, distances):
    # two N+ squares, each with its own tie to the left, far apart from each other
    shapes = []
    for k, distance in enumerate(distances):
        y = 100 * k
        shapes += [("activ", 0, y, 1, y + 1)] + ptap(-distance, y)
    path = draw(tmp_path / "pair.gds", shapes + metal_pair("metal1", 0, 40, 0.2, 2, 0.2))
    value, passed = figures(path)["lu_b"]
    assert value == pytest.approx(18.0, abs=0.05)
    assert passed


def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds"), "--cell", "top"]) == 2
    captured = capsys.readouterr()
    assert "no such layout file" in captured.err
    assert captured.out.strip() == "rules: ERROR"


def test_missing_cell(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", clean_shapes())
    assert rules.main([path, "--cell", "int1"]) == 2
    assert "no cell int1" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    assert rules.main([str(path), "--cell", "top"]) == 2
    assert "can't be read" in capsys.readouterr().err


def test_no_activ(tmp_path, capsys):
    path = draw(tmp_path / "metal.gds", metal_pair("metal2", 0, 0, 1, 4, 0.3))
    assert rules.main([path, "--cell", "top"]) == 2
    out = capsys.readouterr().out
    assert "lu_b_worst_um = error (no Activ" in out
    assert out.splitlines()[-1].startswith("rules: ERROR")


def test_no_metal(tmp_path, capsys):
    path = draw(tmp_path / "front.gds", [nmos(0, 0)] + ptap(3, 0))
    assert rules.main([path, "--cell", "top"]) == 2
    out = capsys.readouterr().out
    assert "mn_f_worst_margin_um = error" in out
    assert out.splitlines()[-1].startswith("rules: ERROR")


def test_missing_kit(tmp_path):
    with pytest.raises(rules.RuleError, match="layer properties are missing"):
        rules.kit_layers(str(tmp_path / "nokit"))
