"""Guard ring check tests"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from segdblin import ringcheck
from segdblin.ringcheck import check_rings
from segdblin.tech.sky130 import layer, rule

ROOT = Path(__file__).resolve().parents[1]
EDGE = rule("licon.tap_enclosure_one_way")
RING_WIDTH = rule("licon.size") + 2 * EDGE
IMPLANT = rule("implant.enclose_difftap")
CLEARANCE = 1000
GAP = rule("tap.space") + 5


def around(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def rectangle(box):
    x0, y0, x1, y1 = box
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))


class Sketch:
    """Rectangles in nanometres, written the way the layout writer merges them."""

    def __init__(self):
        self.shapes = {}
        self.gaps = {}

    def add(self, name, x0, y0, x1, y1):
        self.shapes.setdefault(name, []).append((x0, y0, x1, y1))

    def annulus(self, name, inner, width):
        x0, y0, x1, y1 = inner
        self.add(name, x0 - width, y0 - width, x1 + width, y0)
        self.add(name, x0 - width, y1, x1 + width, y1 + width)
        self.add(name, x0 - width, y0, x0, y1)
        self.add(name, x1, y0, x1 + width, y1)

    def gate(self, x, polarity="n"):
        """One 2 um wide finger on its own diffusion, returning the gate rectangle."""
        length, width, extension = 500, 2000, rule("diff.extend_past_gate")
        diff = (x, 0, x + 2 * extension + length, width)
        self.add("diff", *diff)
        self.add("poly", x + extension, -rule("poly.endcap"), x + extension + length, width + rule("poly.endcap"))
        self.add("nsdm" if polarity == "n" else "psdm", *around(diff, IMPLANT))
        return (x + extension, 0, x + extension + length, width)

    def ring(self, inner, implant="psdm", gap_layers=(), bare_left=False):
        for name in ("tap", "li", "met1"):
            self.annulus(name, inner, RING_WIDTH)
        self.annulus(implant, around(inner, -IMPLANT), RING_WIDTH + 2 * IMPLANT)

        # cut the right side just wider than tap.space
        middle = (inner[1] + inner[3]) // 2
        gap = (inner[2], middle - 135, inner[2] + RING_WIDTH, middle - 135 + GAP)
        for name in gap_layers:
            self.gaps.setdefault(name, []).append(gap)

        # place cuts along the centre line of the ring
        x0, y0 = inner[0] - RING_WIDTH + EDGE, inner[1] - RING_WIDTH + EDGE
        x1, y1 = inner[2] + EDGE, inner[3] + EDGE
        for name in ("licon", "mcon"):
            size, pitch = rule(f"{name}.size"), rule(f"{name}.size") + rule(f"{name}.space")
            spots = {(x, y) for x in range(x0, x1 + 1, pitch) for y in (y0, y1)}
            spots |= {(x, y) for y in range(y0, y1 + 1, pitch) for x in (x0, x1)}
            for x, y in sorted(spots):
                in_gap = gap_layers and x < gap[2] and x + size > gap[0] and y < gap[3] and y + size > gap[1]
                if not in_gap and not (bare_left and name == "licon" and x == x0):
                    self.add(name, x, y, x + size, y + size)

    def write(self, path, tops=1):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for index in range(tops):
            cell = library.new_cell(f"ring_case{index}")
            for name, boxes in self.shapes.items():
                polygons = [rectangle(box) for box in boxes]
                if name not in ("licon", "mcon"):
                    gaps = [rectangle(box) for box in self.gaps.get(name, [])]
                    polygons = gdstk.boolean(polygons, gaps, "not", precision=1e-4)
                for polygon in polygons:
                    polygon.layer, polygon.datatype = layer(name)
                    cell.add(polygon)
        library.write_gds(str(path))


def declare(path, gates):
    lines = ["# guard rings that ring_case needs", "# device polarity x0 y0 x1 y1 (um), one line a gate"]
    lines += [f"{device} {polarity} " + " ".join(f"{value / 1000:.3f}" for value in box)
              for device, polarity, box in gates]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, sketch, gates):
    gds, declaration = tmp_path / "ring_case.gds", tmp_path / "ring_case.rings"
    sketch.write(gds)
    declare(declaration, gates)
    report = check_rings(gds, declaration)
    print("\n".join(report.lines))
    return report


def faults(report):
    return [line for line in report.lines if line.startswith("ring: FAIL")]


def ringed_nmos(**ring):
    sketch = Sketch()
    gate = sketch.gate(0)
    sketch.ring(around((0, 0, 1000, 2000), CLEARANCE), **ring)
    return sketch, gate


@pytest.fixture
def clean(tmp_path):
    sketch, gate = ringed_nmos()
    gds, declaration = tmp_path / "clean.gds", tmp_path / "clean.rings"
    sketch.write(gds)
    declare(declaration, [("A", "n", gate)])
    return gds, declaration


def test_clean_nmos_ring_passes(tmp_path):
    print("nmos finger in a contacted p-tap ring")
    sketch, gate = ringed_nmos()
    report = run(tmp_path, sketch, [("A", "n", gate)])
    assert report.passed and report.status == 0
    assert report.lines == ["ring: A: 1 gate in one p-tap ring (-1.410 -1.410 2.410 3.410)", "ring check: PASS"]


def test_clean_pmos_ring_passes(tmp_path):
    print("pmos finger in an n-tap ring, both in one n-well")
    sketch = Sketch()
    gate = sketch.gate(0, "p")
    inner = around((0, 0, 1000, 2000), CLEARANCE)
    sketch.ring(inner, "nsdm")
    sketch.add("nwell", *around(inner, RING_WIDTH + rule("nwell.enclose_mv_ntap")))
    report = run(tmp_path, sketch, [("A", "p", gate)])
    assert report.passed and "in one n-tap ring" in report.lines[0]


def test_no_ring_is_missing(tmp_path):
    print("nmos finger with no tap at all")
    sketch = Sketch()
    report = run(tmp_path, sketch, [("A", "n", sketch.gate(0))])
    assert not report.passed and report.status == 1
    assert "missing: no p-tap within 15.000 um" in faults(report)[0]
    assert report.lines[-1] == "ring check: FAIL"


@pytest.mark.parametrize("gap_layers, open_layer", [
    (("tap", "li", "met1"), "tap"), (("tap",), "tap"), (("met1",), "tap under li and met1"),
], ids=["all", "tap", "met1"])
def test_gap_opens_the_ring(tmp_path, gap_layers, open_layer):
    print(f"ring with a {GAP} nm gap in {', '.join(gap_layers)}")
    sketch, gate = ringed_nmos(gap_layers=gap_layers)
    report = run(tmp_path, sketch, [("A", "n", gate)])
    assert not report.passed
    assert faults(report)[0].startswith("ring: FAIL A gate at (0.500, 1.000) um: open:")
    assert faults(report)[0].endswith(f"is not a closed loop of {open_layer}")


def test_ring_around_one_finger_of_two(tmp_path):
    print("two fingers of A, the ring round the first only")
    sketch, first = ringed_nmos()
    second = sketch.gate(3500)
    report = run(tmp_path, sketch, [("A", "n", first), ("A", "n", second)])
    assert not report.passed
    (fault,) = faults(report)
    assert fault.startswith("ring: FAIL A gate at (4.000, 1.000) um: does not enclose")


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_unenclosed_device_named(tmp_path, order):
    print(f"A ringed, B outside, declared {order}")
    sketch, gate_a = ringed_nmos()
    gates = {"A": gate_a, "B": sketch.gate(3500)}
    report = run(tmp_path, sketch, [(device, "n", gates[device]) for device in order])
    assert not report.passed
    (fault,) = faults(report)
    assert fault.startswith("ring: FAIL B gate")
    assert "ring: A: 1 gate in one p-tap ring (-1.410 -1.410 2.410 3.410)" in report.lines


def test_nested_rings(tmp_path):
    print("one finger inside two p-tap rings")
    sketch, gate = ringed_nmos()
    sketch.ring(around((0, 0, 1000, 2000), CLEARANCE + RING_WIDTH + CLEARANCE))
    report = run(tmp_path, sketch, [("A", "n", gate)])
    assert not report.passed and "enclosed by 2 rings" in faults(report)[0]


def test_device_split_over_two_rings(tmp_path):
    print("two fingers of A, each in a ring of its own")
    sketch, first = ringed_nmos()
    second = sketch.gate(6000)
    sketch.ring(around((6000, 0, 7000, 2000), CLEARANCE))
    report = run(tmp_path, sketch, [("A", "n", first), ("A", "n", second)])
    assert not report.passed
    assert faults(report)[0].startswith("ring: FAIL A: its 2 gates are split over 2 p-tap rings")


def test_ntap_ring_around_nmos_does_not_count(tmp_path):
    print("nmos finger in an n-tap ring on an n-well ring")
    sketch, gate = ringed_nmos(implant="nsdm")
    well = rule("nwell.enclose_mv_ntap")
    sketch.annulus("nwell", around((0, 0, 1000, 2000), CLEARANCE - well), RING_WIDTH + 2 * well)
    report = run(tmp_path, sketch, [("A", "n", gate)])
    assert not report.passed
    fault = faults(report)[0]
    assert "missing" in fault and "the n-tap ring around it does not count" in fault


def test_side_without_licons(tmp_path):
    print("closed ring with no licon along its left side")
    sketch, gate = ringed_nmos(bare_left=True)
    report = run(tmp_path, sketch, [("A", "n", gate)])
    assert not report.passed
    fault = faults(report)[0]
    assert "uncontacted" in fault and "no licon within 1.000 um at (-1.205," in fault


def test_gate_not_drawn_and_wrong_polarity(tmp_path):
    print("declared gate where none is drawn; nmos declared p")
    sketch, gate = ringed_nmos()
    report = run(tmp_path, sketch, [("A", "n", (20000, 20000, 20500, 22000)), ("B", "p", gate)])
    assert not report.passed
    assert "A gate at (20.250, 21.000) um: no gate in the GDS at (20.000 20.000 20.500 22.000)" in faults(report)[0]
    assert "B gate at (0.500, 1.000) um: implant: its diffusion is not wholly under psdm" in faults(report)[1]


def test_crash_fails(clean, monkeypatch):
    print("the gate check raises")
    monkeypatch.setattr(ringcheck, "check_gate", lambda drawing, gate: 1 / 0)
    report = check_rings(*clean)
    assert not report.passed and report.status == 1
    assert report.lines == ["ring: FAIL the check stopped: ZeroDivisionError: division by zero", "ring check: FAIL"]


def spoil(gds, declaration, how):
    if how == "no GDS":
        gds.unlink()
    elif how == "random bytes":
        gds.write_bytes(os.urandom(4000))
    elif how == "GDS cut in half":
        data = gds.read_bytes()
        gds.write_bytes(data[: len(data) // 2])
    elif how == "two top cells":
        sketch, _ = ringed_nmos()
        sketch.write(gds, tops=2)
    elif how == "no declaration":
        declaration.unlink()
    elif how == "no device line":
        declaration.write_text("# guard rings that ring_case needs\n\n")
    else:
        declaration.write_text(how + "\n")


@pytest.mark.parametrize("how", [
    "no GDS", "random bytes", "GDS cut in half", "two top cells", "no declaration", "no device line",
    "A n 0.25 0 0.75", "A x 0.25 0 0.75 2", "A n 0.25 0 three 2", "A n 0.75 0 0.25 2", "A n 0.25 0 nan 2",
])
def test_unreadable_input_fails(clean, how):
    print(f"unreadable input: {how}")
    spoil(*clean, how)
    report = check_rings(*clean)
    print("\n".join(report.lines))
    assert not report.passed and report.status == 2
    assert report.lines[0].startswith("ring: FAIL cannot read the input:")
    assert report.lines[-1] == "ring check: FAIL"


@pytest.mark.parametrize("how, status", [(None, 0), ("no ring", 1), ("random bytes", 2)])
def test_cli_exit_status(clean, how, status):
    print(f"command line, {how or 'clean ring'}: exit {status}")
    gds, declaration = clean
    if how == "no ring":
        sketch = Sketch()
        sketch.gate(0)
        sketch.write(gds)
    elif how:
        spoil(gds, declaration, how)
    run = subprocess.run([sys.executable, "-m", "segdblin.ringcheck", str(gds), str(declaration)],
                         cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == status
    assert run.stdout.splitlines()[-1] == f"ring check: {'PASS' if status == 0 else 'FAIL'}"
