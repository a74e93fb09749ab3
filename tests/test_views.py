"""Views written by each primitive"""

import inspect
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import gdstk
import pytest

from segdblin import build
from segdblin.layout.geometry import Cell
from segdblin.netlist import Subcircuit
from segdblin.ringcheck import check_rings
from segdblin.views import Primitive, write_views

ROOT = Path(__file__).resolve().parents[1]
GUIDE = ROOT / "doc" / "guide.rst"


def guide_script() -> str:
    """The literal block of the guide's section on writing views."""
    text = GUIDE.read_text()
    section = text.split("Writing a cell's views\n", 1)
    if len(section) != 2:
        raise AssertionError(f"{GUIDE}: no section 'Writing a cell's views'")
    match = re.search(r"::\n\n((?:    .*\n|\n)+)", section[1])
    if not match:
        raise AssertionError(f"{GUIDE}: the section holds no literal block")
    return textwrap.dedent(match.group(1))


def test_guide_script_writes_a_pair_of_its_own_sizes(tmp_path):
    script = tmp_path / "write_pair.py"
    script.write_text(guide_script())
    print(f"guide: running\n{script.read_text()}")
    run = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0

    folder = tmp_path / "my_pair"
    spice = (folder / "spice" / "my_pair.spice").read_text()
    assert re.search(r"^\.subckt my_pair DA DB GA GB S B$", spice, re.M)
    assert len(re.findall(r"^XM[AB]_\d+ .* L=0\.8 W=3 nf=1 ", spice, re.M)) == 16
    (top,) = gdstk.read_gds(str(folder / "gds" / "my_pair.gds")).top_level()
    assert top.name == "my_pair"
    assert "MACRO my_pair" in (folder / "lef" / "my_pair.lef").read_text()
    report = check_rings(folder / "gds" / "my_pair.gds", folder / "rings" / "my_pair.rings")
    print("\n".join(report.lines))
    assert report.passed


@pytest.mark.parametrize("name", sorted(build.primitives()))
def test_every_cell_writes_its_views_through_the_same_method(name, tmp_path):
    primitive = build.primitives()[name]
    method = type(primitive).write_views
    print(f"{name}: {type(primitive).__name__}.write_views{inspect.signature(method)}")
    assert method is Primitive.write_views
    views = primitive.write_views(tmp_path, name)
    for path in (views.gds, views.spice, views.lef):
        assert path.is_file() and path.parent.parent == tmp_path
        assert path.stem == name
    assert (views.rings is not None) == bool(primitive.draw(name)[0].rings)


def test_views_of_a_cell_and_a_subcircuit_of_two_names_are_refused(tmp_path):
    print("views: a cell named a with a subcircuit named b is refused")
    cell = Cell("a", ["X"])
    cell.add("met1", 0, 0, 1000, 1000, "X")
    with pytest.raises(ValueError, match="the cell is a but the subcircuit is b"):
        write_views(cell, Subcircuit("b", ["X"]), tmp_path)


def test_a_class_that_does_not_draw_is_refused(tmp_path):
    with pytest.raises(NotImplementedError, match="does not draw itself"):
        Primitive().write_views(tmp_path, "none")
