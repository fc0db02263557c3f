# ==============================================================================
# test_layout_ties.py     Tests of the substrate-tie reach check (LU.b)
# ==============================================================================
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "comparator.py"
FAULT  = ROOT / "tests" / "faults" / "logic_substrate_ties.patch"

spec = importlib.util.spec_from_file_location("comparator_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def cell_of(*shapes):
    """A cell of (layer, x0, y0, x1, y1) rectangles, in um."""
    cell = gdstk.Cell("case")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    return cell


def tie(x0, y0, x1, y1):
    return [(layout.ACTIV, x0, y0, x1, y1), (layout.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def spans(parts):
    return sorted(tuple(round(value, 3) for corner in part.bounding_box() for value in corner)
                  for part in parts)


def test_reach_is_twenty_um_along_x():
    # tie 0 to 0.3 um; N+ from 19.8 to 20.8 um: 20.3 um and beyond is out of reach
    cell = cell_of(*tie(0.0, 0.0, 0.3, 1.0), (layout.ACTIV, 19.8, 0.0, 20.8, 1.0))
    [(x0, y0, x1, y1)] = spans(layout.untied(cell))
    assert x0 == pytest.approx(20.3, abs=0.005)
    assert (y0, x1, y1) == (0.0, 20.8, 1.0)


def test_reach_is_round_at_a_corner():
    # from the tie's corner along the diagonal: the far square starts 20.08 um
    # away (14.2 um in x and in y), the near one ends 19.80 um away
    far = cell_of(*tie(0.0, 0.0, 0.3, 0.3), (layout.ACTIV, 14.5, 14.5, 14.7, 14.7))
    near = cell_of(*tie(0.0, 0.0, 0.3, 0.3), (layout.ACTIV, 14.1, 14.1, 14.3, 14.3))
    assert len(layout.untied(far)) == 1
    assert layout.untied(near) == []


def test_part_of_one_long_shape_out_of_reach_is_reported():
    # one N+ strip from 1 to 40 um: the kit's deck takes it as tied, since part is in reach
    cell = cell_of(*tie(0.0, 0.0, 0.3, 1.0), (layout.ACTIV, 1.0, 0.0, 40.0, 1.0))
    [(x0, _, x1, _)] = spans(layout.untied(cell))
    assert x0 == pytest.approx(20.3, abs=0.005)
    assert x1 == 40.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_only_the_far_shape_is_reported_in_either_order(order):
    shapes = [(layout.ACTIV, 5.0, 0.0, 6.0, 1.0), (layout.ACTIV, 25.0, 0.0, 26.0, 1.0)]
    cell = cell_of(*tie(0.0, 0.0, 0.3, 1.0), *(shapes[index] for index in order))
    assert spans(layout.untied(cell)) == [(25.0, 0.0, 26.0, 1.0)]


def test_well_active_is_neither_n_active_nor_a_tie():
    # a PMOS strip in NWell beside the N+ is no substrate tie, and an ntap is no N+
    well = [(layout.ACTIV, 25.0, 0.0, 26.0, 1.0), (layout.PSD, 24.9, -0.1, 26.1, 1.1),
            (layout.ACTIV, 28.0, 0.0, 28.3, 1.0), (layout.NWELL, 24.0, -1.0, 29.0, 2.0)]
    cell = cell_of(*tie(0.0, 0.0, 0.3, 1.0), *well, (layout.ACTIV, 27.0, 3.0, 28.0, 4.0))
    assert spans(layout.untied(cell)) == [(27.0, 3.0, 28.0, 4.0)]


def test_no_tie_leaves_all_n_active_untied():
    cell = cell_of((layout.ACTIV, 0.0, 0.0, 1.0, 1.0))
    assert spans(layout.untied(cell)) == [(0.0, 0.0, 1.0, 1.0)]


def test_cell_without_active_fails():
    with pytest.raises(ValueError):
        layout.untied(cell_of((layout.METAL1, 0.0, 0.0, 1.0, 1.0)))


def test_missing_cell_fails():
    with pytest.raises(AttributeError):
        layout.untied(None)


def test_logic_row_without_its_ties_stops_the_drawing(tmp_path):
    copy = tmp_path / "layout" / "comparator.py"
    copy.parent.mkdir()
    shutil.copy(SCRIPT, copy)
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, str(copy)], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 1
    assert "untied N+ active in comparator" in result.stderr
    assert "conflict" not in result.stderr
