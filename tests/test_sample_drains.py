"""Drains and junctions of the extracted matched samples"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from segdblin import build
from segdblin.drains import balance, balanced, drain_capacitance, read_netlist

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = {"sample_pair": ("DA", "DB"), "sample_pair_p": ("DA", "DB"), "sample_quad_dnw": ("D1", "D2")}
JUNCTION_SAMPLES = ["sample_pair", "sample_nfet_g5v0d10v5"]


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    names = [*SAMPLES, *(name for name in JUNCTION_SAMPLES if name not in SAMPLES)]
    paths = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in names}
    for path in paths.values():
        path.unlink(missing_ok=True)
    print(f"build: {', '.join(names)} into build/, then signoff extract")
    assert build.main(["--out", str(ROOT / "build"), *names]) == 0
    run = subprocess.run(["signoff", "extract", "signoff/dblin_vga.toml", *names], cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    for path in paths.values():
        assert path.is_file(), f"signoff extract wrote no {path}"
    return {name: read_netlist(path) for name, path in paths.items()}


@pytest.mark.parametrize("name", SAMPLES)
def test_drains_agree_within_3_percent(extracted, name):
    first, second = (drain_capacitance(extracted[name], net) for net in SAMPLES[name])
    for figure in (first, second):
        print(f"{name}: {figure.net} junction {figure.junction.value * 1e15:.3f} fF, wiring "
              f"{figure.wiring.value * 1e15:.3f} fF, total {figure.total.value * 1e15:.3f} fF")
    print(f"{name}: difference {balance(first.total, second.total) * 100:.2f} %")
    assert first.junction.value > 0 and first.wiring.value > 0
    assert balanced(first.total, second.total)


def diffusion_by_net(netlist) -> dict[str, tuple[float, float]]:
    """Summed area and perimeter of the drains and sources on each net, of the devices whose drain and
    source are on two nets."""
    sums: dict[str, list[float]] = {}
    for device in netlist.transistors:
        drain, source = (node.split("__")[0] for node in (device.drain, device.source))
        if drain == source:
            continue
        for net, area, perimeter in ((drain, device.drain_area, device.drain_perimeter),
                                     (source, device.source_area, device.source_perimeter)):
            total = sums.setdefault(net, [0.0, 0.0])
            total[0] += area
            total[1] += perimeter
    return {net: (area, perimeter) for net, (area, perimeter) in sums.items()}


def mismatches(schematic, extracted) -> list[str]:
    """Nets whose summed area or perimeter differs by more than 1 % between two netlists."""
    drawn, found = diffusion_by_net(schematic), diffusion_by_net(extracted)
    if sorted(drawn) != sorted(found):
        return [f"nets {sorted(drawn)} against {sorted(found)}"]
    wrong = []
    for net in sorted(drawn):
        for index, what in enumerate(("area", "perimeter")):
            if abs(drawn[net][index] / found[net][index] - 1) > 0.01:
                wrong.append(f"{net} {what} {drawn[net][index]:.3f} against {found[net][index]:.3f}")
    return wrong


@pytest.mark.parametrize("name", JUNCTION_SAMPLES)
def test_schematic_junctions_match_the_extraction(extracted, name):
    # Magic gives a device with drain and source on one net the diffusion of one side only, so
    # dummies are left out of the sums
    schematic = read_netlist(ROOT / "build" / "spice" / f"{name}.spice")
    drawn, found = diffusion_by_net(schematic), diffusion_by_net(extracted[name])
    for net in sorted(drawn):
        print(f"{name}: {net} schematic {drawn[net][0]:.3f} um2, {drawn[net][1]:.3f} um; "
              f"extracted {found.get(net, (0, 0))[0]:.3f} um2, {found.get(net, (0, 0))[1]:.3f} um")
    assert mismatches(schematic, extracted[name]) == []


@pytest.mark.parametrize("edit", ["swapped", "doubled"])
def test_a_swapped_or_doubled_schematic_is_caught(extracted, edit, tmp_path):
    print(f"sample_nfet_g5v0d10v5: schematic with every finger's junctions {edit} must not match")
    text = (ROOT / "build" / "spice" / "sample_nfet_g5v0d10v5.spice").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words[6:])
            if edit == "swapped":
                sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
            else:
                sizes = {key: str(2 * float(value)) if key in ("ad", "as") else value for key, value in sizes.items()}
            line = " ".join(words[:6] + [f"{key}={value}" for key, value in sizes.items()])
        lines.append(line)
    edited = tmp_path / "edited.spice"
    edited.write_text("\n".join(lines) + "\n")
    wrong = mismatches(read_netlist(edited), extracted["sample_nfet_g5v0d10v5"])
    print(f"caught: {wrong}")
    assert wrong


def test_pair_dummies_hold_one_of_their_sides(extracted):
    schematic = read_netlist(ROOT / "build" / "spice" / "sample_pair.spice")
    sides = {(d.drain_area, d.drain_perimeter) for d in schematic.transistors if d.drain == d.source}
    sides |= {(d.source_area, d.source_perimeter) for d in schematic.transistors if d.drain == d.source}
    dummies = [d for d in extracted["sample_pair"].transistors
               if d.drain.split("__")[0] == d.source.split("__")[0]]
    print(f"sample_pair: dummy sides in the schematic {sorted(sides)}, extracted "
          f"{sorted((d.drain_area, d.drain_perimeter) for d in dummies)}")
    assert len(dummies) == 4
    assert all(d.drain.split("__")[0] == "S" for d in dummies)
    assert all((d.drain_area, d.drain_perimeter) in sides for d in dummies)
