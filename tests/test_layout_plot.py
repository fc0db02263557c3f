# ==============================================================================
# test_layout_plot.py     Tests of the layout plot
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "plot.py"

# a 12 x 3 um Metal1 rectangle, offset from the origin
WIDTH_UM  = 12.0
HEIGHT_UM = 3.0
ORIGIN_UM = (5.0, 7.0)


def write_gds(path, name, unit=1e-6):
    scale = 1e-6 / unit
    library = gdstk.Library(unit=unit)
    cell = library.new_cell(name)
    origin = (ORIGIN_UM[0] * scale, ORIGIN_UM[1] * scale)
    corner = ((ORIGIN_UM[0] + WIDTH_UM) * scale, (ORIGIN_UM[1] + HEIGHT_UM) * scale)
    cell.add(gdstk.rectangle(origin, corner, layer=8, datatype=0))
    library.write_gds(str(path))
    return path


def run_plot(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_plot_reports_the_rectangle(tmp_path):
    gds = write_gds(tmp_path / "block.gds", "block")
    output = tmp_path / "layout.png"

    result = run_plot(f"block={gds}", "--out", output)

    assert result.returncode == 0, result.stderr
    assert f"block: {WIDTH_UM:.3f} x {HEIGHT_UM:.3f} um" in result.stdout
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 150_000


def test_nanometre_units_are_read_as_um(tmp_path):
    gds = write_gds(tmp_path / "block.gds", "block", unit=1e-9)

    result = run_plot(f"block={gds}", "--out", tmp_path / "layout.png")

    assert result.returncode == 0, result.stderr
    assert "block: 12.000 x 3.000 um" in result.stdout


def test_two_panels(tmp_path):
    first = write_gds(tmp_path / "first.gds", "first")
    second = write_gds(tmp_path / "second.gds", "second")

    result = run_plot(f"first={first}", f"second={second}", "--out", tmp_path / "two.png")

    assert result.returncode == 0, result.stderr
    assert "first: 12.000 x 3.000 um" in result.stdout
    assert "second: 12.000 x 3.000 um" in result.stdout


def test_missing_file_fails(tmp_path):
    output = tmp_path / "layout.png"

    result = run_plot(f"block={tmp_path / 'absent.gds'}", "--out", output)

    assert result.returncode != 0
    assert "no such GDS file" in result.stderr
    assert not output.exists()


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "other.gds", "other")
    output = tmp_path / "layout.png"

    result = run_plot(f"block={gds}", "--out", output)

    assert result.returncode != 0
    assert "no top cell block" in result.stderr
    assert not output.exists()


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")

    result = run_plot(f"block={gds}", "--out", tmp_path / "layout.png")

    assert result.returncode != 0
    assert "plot:" in result.stderr


@pytest.mark.parametrize("entry", ["block", "=file.gds", "block="])
def test_malformed_entry_fails(tmp_path, entry):
    result = run_plot(entry, "--out", tmp_path / "layout.png")

    assert result.returncode != 0
    assert "expected CELL=GDS" in result.stderr
