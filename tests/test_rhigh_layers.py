import json
import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules
from tests.helpers import ROOT
from tests.test_layout_rules import build

CASES = sorted((ROOT / "tests" / "cases" / "rhigh_layers").glob("*.json"))


def run_patch(path):
    return subprocess.run([sys.executable, "layout/rhigh_layers.py", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def region(path, name):
    layers = rules.layer_map(rules.default_layer_map())
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region(), layout.dbu
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged(), layout.dbu


@pytest.mark.parametrize("case_path", CASES, ids=[path.stem for path in CASES])
def test_case(case_path, tmp_path):
    case = json.loads(case_path.read_text())
    gds = tmp_path / f"{case_path.stem}.gds"
    build(case, gds)
    before = gds.read_bytes()
    result = run_patch(gds)

    assert result.returncode == case["exit"], result.stdout + result.stderr
    if case["added"] is None:
        assert gds.read_bytes() == before
        return
    for name, pieces in (("nSD.drawing", case.get("nsd_pieces")), ("EXTBlock.drawing", case.get("extblock_pieces"))):
        added, dbu = region(gds, name)
        box = added.bbox().to_dtype(dbu)
        assert [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)] == case["added"], name
        if pieces is not None:
            assert added.count() == pieces, name


def test_missing_file_fails(tmp_path):
    result = run_patch(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
