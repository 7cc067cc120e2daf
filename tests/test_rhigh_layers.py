import subprocess
import sys

import klayout.db as db

from tests.helpers import ROOT

POLY_RESISTOR = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def run_script(path):
    return subprocess.run([sys.executable, "layout/rhigh_layers.py", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def write(path, shapes):
    """A top cell holding a subcell 'resistor' with the given boxes, as Magic writes an rhigh."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("resistor")
    for pair, box in shapes:
        resistor.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(5.0, 0.0))))
    layout.write(str(path))


def boxes(path, pair):
    """Boxes of the merged shapes on a layer, in dbu at the top level."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*pair)
    if index is None:
        return []
    merged = db.Region(layout.cell("top").begin_shapes_rec(index)).merged()
    return sorted(str(polygon.bbox()) for polygon in merged.each())


def test_layers_copied_from_psd(tmp_path):
    path = tmp_path / "resistor.gds"
    write(path, [(POLY_RESISTOR, (0.43, 0.0, 10.43, 0.5)), (PSD, (-0.18, -0.18, 11.04, 0.68))])
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    psd = boxes(path, PSD)
    assert psd == ["(4820,-180;16040,680)"]
    assert boxes(path, NSD) == psd
    assert boxes(path, EXTBLOCK) == psd


def test_cell_without_psd_fails(tmp_path):
    path = tmp_path / "bare.gds"
    write(path, [(POLY_RESISTOR, (0.43, 0.0, 10.43, 0.5))])
    result = run_script(path)
    assert result.returncode == 1
    assert "no pSD" in result.stderr


def test_layout_without_rhigh_is_unchanged(tmp_path):
    path = tmp_path / "plain.gds"
    write(path, [(PSD, (0.0, 0.0, 1.0, 1.0))])
    before = path.read_bytes()
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert path.read_bytes() == before


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot be read" in result.stderr
