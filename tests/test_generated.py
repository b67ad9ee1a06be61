"""Committed Tcl against the generators."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from efras.layout import GENERATORS

REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_committed_tcl_is_current(name, tmp_path):
    search_path = [str(REPOSITORY / "src"), os.environ.get("PYTHONPATH", "")]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, search_path)))

    # Regenerate into a scratch folder, never over the committed file
    result = subprocess.run([sys.executable, "-m", "efras.layout", name, "--out", str(tmp_path)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    committed = REPOSITORY / "cells" / name / f"{name}.tcl"
    fresh = (tmp_path / name / f"{name}.tcl").read_text()
    assert fresh == committed.read_text(), f"cells/{name}/{name}.tcl is stale"


def test_generators_are_registered():
    # Guard the parametrised tests, which pytest would skip rather than fail on an empty list
    assert GENERATORS


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_internal_labels_sit_on_their_metal(name, kit):
    # Magic attaches a label to the layer under its centre, so a label off its wire names nothing or another net
    cell = GENERATORS[name](kit)
    for label, layer, (x0, y0, x1, y1) in cell.labels:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        under = [box for shape, box in cell.shapes if shape == layer and box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        print(f"label: {name} {label} at ({x:.3f}, {y:.3f}) on {len(under)} {layer} shapes")
        assert under, f"{name}: label {label} at ({x:.3f}, {y:.3f}) is on no {layer}"
