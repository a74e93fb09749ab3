import re
import shutil
from pathlib import Path

import pytest

from segdblin.drains import DrainError, balance, balanced, drain_capacitance, junction, main, read_netlist
from segdblin.modelcard import read_bin
from segdblin.ngspice import ONE_THREAD, library_path, run_deck
from segdblin.units import Capacitance, um

CASES = Path(__file__).parent / "cases/drains"
FEMTO = 1e-15

# one nfet terminal of 0.28 um2 and 2.28 um at l 1 um, w 2 um, worked in first_over.spice (fF)
NFET_SMALL = 0.3664359


def femto(capacitance: Capacitance) -> float:
    return capacitance.value / FEMTO


def figures(name: str, first: str = "DA", second: str = "DB"):
    netlist = read_netlist(CASES / name)
    return drain_capacitance(netlist, first), drain_capacitance(netlist, second)


def show(name: str, *nets):
    for net in nets:
        print(f"{name} {net.net}: junction {femto(net.junction):.7f} fF, wiring "
              f"{femto(net.wiring):.7f} fF, total {femto(net.total):.7f} fF")


def test_coefficients_match_the_card_and_are_cached():
    junction.cache_clear()
    nfet = junction("nfet_g5v0d10v5", um(1), um(2))
    pfet = junction("pfet_g5v0d10v5", um(1), um(2))
    print(f"nfet {nfet}, pfet {pfet}")
    card = (8.31e-4, 8.643094e-11, 5.47776e-11), (7.408e-4, 9.998065e-11, 1.478689e-10)
    assert (nfet.area, nfet.sidewall, nfet.gate_edge) == pytest.approx(card[0], rel=1e-9, abs=0)
    assert (pfet.area, pfet.sidewall, pfet.gate_edge) == pytest.approx(card[1], rel=1e-6, abs=0)
    junction("nfet_g5v0d10v5", um(1), um(2))
    assert junction.cache_info().hits == 1 and junction.cache_info().misses == 2


def test_first_net_over_the_limit_fails():
    first, second = figures("first_over.spice")
    show("first_over", first, second)
    assert femto(first.junction) == pytest.approx(NFET_SMALL, rel=1e-6)
    assert femto(second.junction) == pytest.approx(NFET_SMALL, rel=1e-6)
    assert femto(first.total) == pytest.approx(2.062, rel=1e-6)
    assert femto(second.total) == pytest.approx(2.000, rel=1e-6)
    print(f"difference {balance(first.total, second.total):.4%}")
    assert balance(first.total, second.total) == pytest.approx(0.031, rel=1e-5)
    assert not balanced(first.total, second.total)
    assert not balanced(second.total, first.total)


def test_second_net_over_the_limit_fails():
    first, second = figures("second_over.spice")
    show("second_over", first, second)
    assert femto(first.junction) == pytest.approx(1.8018383, rel=1e-6)
    assert femto(second.junction) == pytest.approx(0.5311564, rel=1e-6)
    assert femto(first.total) == pytest.approx(3.000, rel=1e-6)
    assert femto(second.total) == pytest.approx(3.093, rel=1e-6)
    print(f"difference {balance(first.total, second.total):.4%}")
    assert balance(first.total, second.total) == pytest.approx(0.031, rel=1e-5)
    assert not balanced(first.total, second.total)


def test_difference_under_the_limit_passes():
    first, second = figures("within.spice")
    show("within", first, second)
    assert femto(first.total) == pytest.approx(2.058, rel=1e-6)
    assert femto(second.total) == pytest.approx(2.000, rel=1e-6)
    print(f"difference {balance(first.total, second.total):.4%}")
    assert balance(first.total, second.total) == pytest.approx(0.029, rel=1e-5)
    assert balanced(first.total, second.total)


def test_difference_at_the_limit_passes():
    print("balance: 1.03 fF against 1 fF is exactly the 3 % limit")
    assert balanced(Capacitance(1.03e-15), Capacitance(1e-15))
    assert balanced(Capacitance(1e-15), Capacitance(1.03e-15))
    assert not balanced(Capacitance(1.0301e-15), Capacitance(1e-15))


def test_subnodes_count_as_one_net():
    netlist = read_netlist(CASES / "subnodes.spice")
    net = drain_capacitance(netlist, "DA")
    show("subnodes", net)
    assert femto(net.junction) == pytest.approx(NFET_SMALL, rel=1e-6)
    assert femto(net.wiring) == pytest.approx(0.4, rel=1e-9)
    assert drain_capacitance(netlist, "da").total == net.total


def test_capacitor_within_one_net_adds_nothing():
    netlist = read_netlist(CASES / "subnodes.spice")
    (inner,) = [capacitor for capacitor in netlist.capacitors if capacitor.name == "Cw2"]
    print(f"subnodes: {inner.name} of {inner.value / FEMTO:g} fF between {inner.first} and {inner.second}")
    assert femto(drain_capacitance(netlist, "DA").total) == pytest.approx(0.7664359, rel=1e-6)


def test_garbled_line_fails():
    print("garbled: a capacitor line cut in two")
    with pytest.raises(DrainError, match=r"garbled\.spice:7: .*Cw2 B DB__label1xn0 1\.43356 41e-15"):
        read_netlist(CASES / "garbled.spice")


@pytest.mark.parametrize("line", [
    "X9 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2",
    "X9 DB GB S sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1",
    "X9 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.28u pd=2.28 as=0.28 ps=2.28 w=2 l=1",
    "Cw9 B DB 1.2e-15x",
    "L9 DB B 1n",
    ".option scale=1e-6",
])
def test_unreadable_line_fails(tmp_path, line):
    print(f"unreadable: {line}")
    text = (CASES / "first_over.spice").read_text().replace(".ends first_over", f"{line}\n.ends first_over")
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(DrainError, match=re.escape(line)):
        read_netlist(path)


def test_missing_file_fails():
    print("missing: a netlist that is not there")
    with pytest.raises(DrainError, match="no such netlist"):
        read_netlist(CASES / "absent.spice")


@pytest.mark.parametrize("net", ["DC", "SHIELD", "DA2"])
def test_net_on_no_device_fails(net):
    print(f"subnodes: net {net} is on no device terminal")
    with pytest.raises(DrainError, match=f"net {net} is on no device terminal"):
        drain_capacitance(read_netlist(CASES / "subnodes.spice"), net)


def test_command_line(capsys):
    print("command line: pass, fail, a raised limit and a missing netlist")
    assert main([str(CASES / "within.spice"), "DA", "DB"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "drain balance: PASS"
    assert main([str(CASES / "first_over.spice"), "DA", "DB"]) == 1
    output = capsys.readouterr().out
    assert "difference: 3.100 %" in output and output.splitlines()[-1] == "drain balance: FAIL"
    assert main([str(CASES / "first_over.spice"), "DA", "DB", "--limit", "3.2"]) == 0
    capsys.readouterr()
    assert main([str(CASES / "absent.spice"), "DA", "DB"]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "drain balance: FAIL"
    assert main([str(CASES / "garbled.spice"), "DA", "DB"]) == 2
    assert "garbled.spice:7" in capsys.readouterr().out
    assert main([str(CASES / "subnodes.spice"), "DA", "SHIELD"]) == 2
    assert "net SHIELD is on no device terminal" in capsys.readouterr().out


def test_junction_against_ngspice(pdk_root, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # simulate and count the same netlist; drain and source differ by a factor of 2.2, so a swap shows
    netlist = tmp_path / "one.spice"
    netlist.write_text("\n".join([
        "* one nfet with drain larger than source",
        ".subckt one D S",
        "X1 D 0 S 0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1",
        ".ends one",
        "",
    ]))
    probe = "@m.xone.x1.msky130_fd_pr__nfet_g5v0d10v5"
    deck = "\n".join([
        "Zero-bias junction capacitance of one nfet_g5v0d10v5",
        f".lib {library_path()} tt",
        f".include {netlist}",
        ".temp 27",
        "XONE d s one",
        "VD d 0 0",
        "VS s 0 0",
        ".control",
        ONE_THREAD,
        "op",
        f"print {probe}[capbd]",
        f"print {probe}[capbs]",
        "echo junction done",
        ".endc",
        ".end",
        "",
    ])
    log = run_deck(tmp_path, "junction.sp", deck, "junction done")
    simulated = {side: float(re.search(rf"\[cap{side}\]\s*=\s*(\S+)", log).group(1)) / FEMTO
                 for side in ("bd", "bs")}
    counted = read_netlist(netlist)
    formula = {"bd": femto(drain_capacitance(counted, "D").junction),
               "bs": femto(drain_capacitance(counted, "S").junction)}

    # read the card's temperature terms
    coefficients = junction("nfet_g5v0d10v5", um(1), um(2))
    card = read_bin("nfet_g5v0d10v5", um(1), um(2))
    step = 27 - card.value("tnom")
    for side, area, perimeter in (("bd", 0.57, 4.57), ("bs", 0.28, 2.28)):
        print(f"cap{side}: ngspice {simulated[side]:.5f} fF, formula {formula[side]:.5f} fF, "
              f"{formula[side] / simulated[side] - 1:+.3%}")

        # The formula leaves out tcj and tcjsw between the card's tnom of 30 C and 27 C,
        # which lower the area and sidewall terms by 0.2 % and 0.07 %.
        assert formula[side] == pytest.approx(simulated[side], rel=0.01)
        warmed = (coefficients.area * (1 + card.value("tcj") * step) * area * 1e-12
                  + coefficients.sidewall * (1 + card.value("tcjsw") * step) * (perimeter - 2) * 1e-6
                  + coefficients.gate_edge * (1 + card.value("tcjswg") * step) * 2e-6) / FEMTO
        assert warmed == pytest.approx(simulated[side], rel=1e-5)
