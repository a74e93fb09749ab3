import re

import gdstk
import pytest

from segdblin import build
from segdblin.blocks.neg import PORTS, neg_subcircuit
from segdblin.ringcheck import check_rings


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out)]) == 0
    return out


CELLS = ["sample_nfet_g5v0d10v5", "sample_pfet_g5v0d10v5", "sample_pair", "sample_pair_p", "sample_quad_dnw",
         "sample_mirror", "sample_mirror_p", "sample_mim", "sample_stack", "sample_stack_p", "sample_pnp",
         "sample_res", "neg", "neg_converter", "rail", "bias"]
RINGED = ["sample_pair", "sample_pair_p", "sample_quad_dnw", "sample_mirror", "sample_mirror_p", "sample_stack",
          "sample_stack_p", "neg_converter", "rail", "bias"]


def test_every_cell_is_built():
    assert sorted(build.all_cells()) == sorted(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_three_views_agree_on_ports(built, name):
    print(f"{name}: GDS labels, SPICE ports and LEF pins")
    spice = (built / "spice" / f"{name}.spice").read_text()
    ports = re.search(rf"^\.subckt {name} (.*)$", spice, re.M).group(1).split()
    lef = (built / "lef" / f"{name}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)", lef, re.M) == ports
    library = gdstk.read_gds(str(built / "gds" / f"{name}.gds"))
    (top,) = library.top_level()
    assert top.name == name
    assert sorted(label.text for label in top.labels) == sorted(ports)
    assert " m=" not in spice.lower()


@pytest.mark.parametrize("name", RINGED)
def test_built_rings_pass_the_ring_check(built, name):
    report = check_rings(built / "gds" / f"{name}.gds", built / "rings" / f"{name}.rings")
    print("\n".join(report.lines))
    assert report.passed


def test_only_ringed_cells_declare(built):
    assert sorted(path.stem for path in (built / "rings").glob("*.rings")) == sorted(RINGED)


def test_unknown_cell_refused(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "nokit_cell"]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_neg_topology():
    print("neg: M3 in a well tied to VREG, M1 and M2 on VSS")
    subcircuit = neg_subcircuit()
    assert subcircuit.ports == PORTS
    by_name = {line.split()[0]: line.split()[1:6] for line in subcircuit.lines}
    for name, (drain, gate, source, body, model) in by_name.items():
        if name.startswith("XM1_"):
            assert (drain, gate, source, body) == ("VX", "VBIAS", "VSS", "VSS")
        elif name.startswith("XM2_"):
            assert (drain, gate, source, body) == ("VY", "VCTRL", "VX", "VSS")
        elif name.startswith("XM3_"):
            assert (drain, gate, source, body) == ("VY", "VY", "VREG", "VREG")
            assert model == "sky130_fd_pr__pfet_g5v0d10v5"
        else:
            pytest.fail(f"unexpected instance {name}")
