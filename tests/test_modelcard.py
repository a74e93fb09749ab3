import re
from pathlib import Path

import pytest

from segdblin.devices import KitError
from segdblin.modelcard import CardFiles, ModelCardError, Scope, assignments, read_bin
from segdblin.ngspice import ONE_THREAD, run_deck
from segdblin.units import Length, um

CASES = Path(__file__).parent / "cases"

# sizes at bin edges and inside bins, for the comparison with ngspice's own choice
SIZES = [(6, 1.5), (4, 1), (20.2, 0.42), (0.5, 0.42), (2, 1), (0.6, 5)]


def case_files(name: str) -> CardFiles:
    return CardFiles(CASES / name, CardFiles.corner("tt").parameters)


def test_bin_found_for_the_sample_size():
    card = read_bin("nfet_g5v0d10v5", um(6), um(1.5))
    print(f"nfet 1.5 by 6 um: {card.model}, u0 {card.u0}, toxe {card.toxe}, vth0 {card.vth0}, "
          f"lint {card.lint}, wint {card.wint}")
    assert (card.model, card.number) == ("nhv_model.37", 37)
    assert (card.lmin, card.lmax, card.wmin, card.wmax) == (4e-6, 8e-6, 1e-6, 3e-6)

    # as printed in the card; lint and wint are expressions on sw_polycd and sw_activecd, 0 at tt
    assert card.u0 == 4.12786e-2
    assert card.toxe == 1.16e-8
    assert card.vth0 == 0.787659
    assert card.lint == pytest.approx(7.6507e-8, rel=1e-12)
    assert card.wint == pytest.approx(2.1346e-8, rel=1e-12)
    assert card.epsrox == 3.9

    pfet = read_bin("pfet_g5v0d10v5", um(6), um(1.5))
    print(f"pfet 1.5 by 6 um: {pfet.model}, u0 {pfet.u0}, vth0 {pfet.vth0}")
    assert pfet.model == "phv_model.30" and pfet.vth0 == -0.99492 and pfet.toxe == 1.175e-8


def test_k_against_hand_calculation():
    card = read_bin("nfet_g5v0d10v5", um(6), um(1.5))

    # u0 4.12786e-2 m2/Vs and toxe 1.16e-8 m as printed in nhv_model.37:
    # 4.12786e-2 * 3.9 * 8.854e-12 / 1.16e-8 = 1.22877e-4 A/V2
    print(f"K = {card.k:.6g} A/V2 against 1.22877e-4 by hand")
    assert card.k == pytest.approx(1.22877e-4, rel=1e-5)


def test_sized_value_against_hand_calculation():
    card = read_bin("nfet_g5v0d10v5", um(6), um(1.5))

    # L_eff = 6 - 2 * 0.076507 = 5.846986 um, W_eff = 1.5 - 2 * 0.021346 = 1.457308 um;
    # vth0 + lvth0 / L_eff + wvth0 / W_eff + pvth0 / (L_eff W_eff) with the bin's terms
    # 2.683699e-8, 1.473683e-8 and -1.372729e-14 gives 0.787659 + 0.0045899 + 0.0101124 - 0.0016110
    hand = 0.787659 + 2.683699e-8 / 5.846986e-6 + 1.473683e-8 / 1.457308e-6 - 1.372729e-14 / (5.846986e-6 * 1.457308e-6)
    print(f"vth0 at the size {card.sized('vth0'):.6f} V against {hand:.6f} V by hand")
    assert card.l_eff == pytest.approx(5.846986e-6, rel=1e-9)
    assert card.w_eff == pytest.approx(1.457308e-6, rel=1e-9)
    assert card.sized("vth0") == pytest.approx(hand, rel=1e-9)
    assert card.sized("VTH0") == card.sized("vth0")
    assert card.k_sized == pytest.approx(card.sized("u0") / card.u0 * card.k, rel=1e-12)


@pytest.mark.parametrize("device, l, w, message", [
    ("nfet_g5v0d10v5", 20.205, 1, "holds L 20.205 um and W 1 um"),
    ("nfet_g5v0d10v5", 6, 0.415, "holds L 6 um and W 0.415 um"),
    ("pfet_g5v0d10v5", 0.495, 1, "holds L 0.495 um and W 1 um"),
    ("pfet_g5v0d10v5", 6, 1010.005, "holds L 6 um and W 1010.005 um"),
])
def test_size_just_outside_every_bin_refused(device, l, w, message):
    print(f"{device}: L {l} um and W {w} um lie 5 nm outside every bin")
    with pytest.raises(ModelCardError, match=re.escape(message)):
        read_bin(device, um(l), um(w))


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_size_on_the_outer_edges_found(device):
    print(f"{device}: the outermost edges, L 0.5 and 20.2 um and W 0.42 and 1010 um, lie in a bin")
    for l, w in ((0.5, 0.42), (20.2, 1010), (0.5, 1010), (20.2, 0.42)):
        read_bin(device, um(l), um(w))


@pytest.mark.parametrize("name, expected", [("modelcard_overlap.spice", "nmod.2"),
                                            ("modelcard_overlap_reversed.spice", "nmod.1")])
def test_shared_edge_takes_the_last_bin(name, expected):
    print(f"{name}: L 2 um lies in both bins, and the last one in the file is taken")
    assert read_bin("nfet_g5v0d10v5", um(2), um(1.5), case_files(name)).model == expected
    assert read_bin("nfet_g5v0d10v5", um(1.5), um(1.5), case_files(name)).model == "nmod.1"
    assert read_bin("nfet_g5v0d10v5", um(3), um(1.5), case_files(name)).model == "nmod.2"


def showmod_models(deck: str, folder: Path, count: int) -> list[str]:
    log = run_deck(folder, "bins.sp", deck, "vth0")
    models = re.findall(r"^\s*model\s+\S+:(\S+)\s*$", log, re.M)
    assert len(models) == count, log
    return models


def test_bins_agree_with_ngspice(pdk_root, tmp_path):
    lines = ["Bins that ngspice takes", f".lib {pdk_root / 'libs.tech/combined/sky130.lib.spice'} tt",
             ".option rshunt=1e12", "VD d 0 0.05", "VG g 0 1.8"]
    shows, expected = [], []
    for index, (device, (l, w)) in enumerate((d, s) for d in ("nfet_g5v0d10v5", "pfet_g5v0d10v5") for s in SIZES):
        lines.append(f"X{index} d g 0 0 sky130_fd_pr__{device} L={l} W={w} nf=1")
        shows.append(f"showmod m.x{index}.msky130_fd_pr__{device} : vth0")
        expected.append(read_bin(device, um(l), um(w)).model)
    deck = "\n".join(lines + [".control", ONE_THREAD, "op", *shows, ".endc", ".end", ""])
    taken = showmod_models(deck, tmp_path, len(expected))
    for size, mine, theirs in zip(SIZES * 2, expected, taken):
        print(f"{size}: reader {mine}, ngspice {theirs}")
    assert taken == expected


@pytest.mark.parametrize("name, expected", [("modelcard_overlap.spice", "nmod.2"),
                                            ("modelcard_overlap_reversed.spice", "nmod.1")])
def test_shared_edge_agrees_with_ngspice(name, expected, tmp_path):
    deck = "\n".join([f"Shared bin edge, {name}", ".option scale=1e-6", f".include {CASES / name}",
                      "X1 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1.5", "V1 d 0 1", ".control", ONE_THREAD, "op",
                      "showmod m.x1.msky130_fd_pr__nfet_g5v0d10v5 : vth0", ".endc", ".end", ""])
    assert showmod_models(deck, tmp_path, 1) == [expected]


def test_missing_files_fail(tmp_path):
    print("a missing model file, parameter file or .lib section fails")
    with pytest.raises(ModelCardError, match="no such file"):
        read_bin("nfet_g5v0d10v5", um(6), um(1.5), CardFiles(tmp_path / "nokit.spice", ()))
    with pytest.raises(ModelCardError, match="nokit_parameters.spice: no such file"):
        read_bin("nfet_g5v0d10v5", um(6), um(1.5),
                 CardFiles(CardFiles.corner().models, ((tmp_path / "nokit_parameters.spice", None),)))
    library = CardFiles.corner().parameters[0][0]
    with pytest.raises(ModelCardError, match="no .lib section nokit"):
        read_bin("nfet_g5v0d10v5", um(6), um(1.5), CardFiles(CardFiles.corner().models, ((library, "nokit"),)))


@pytest.mark.parametrize("device, message", [
    ("nfet_g5v0d10v5", "cannot read 'toxe = 1.16E-8 u0 4.2E-2'"),
    ("pfet_g5v0d10v5", "u0 = 4.2.1E-2 (" ),
    ("nfet_03v3_nvt", "vmod.1 has no lmax"),
])
def test_garbled_card_fails(device, message):
    print(f"{device}: a garbled bin fails with '{message}'")
    with pytest.raises(ModelCardError, match=re.escape(message)):
        read_bin(device, um(2), um(1.5) if device != "nfet_03v3_nvt" else um(1), case_files("modelcard_garbled.spice"))


@pytest.mark.parametrize("device, l, message", [
    ("nfet_g5v0d10v5", 2, "wint = {2.1346E-8+sw_nokit_cd}"),
    ("pfet_g5v0d10v5", 2, "depends on a random term"),
    ("nfet_03v3_nvt", 0.8, "as an expression"),
])
def test_expression_that_cannot_be_evaluated_is_refused(device, l, message):
    print(f"{device}: an expression is evaluated or refused, never dropped: '{message}'")
    with pytest.raises(ModelCardError, match=re.escape(message)):
        read_bin(device, um(l), um(1.5), case_files("modelcard_expressions.spice"))


def test_unknown_parameter_refused_when_asked():
    card = read_bin("nfet_g5v0d10v5", um(6), um(1.5))
    print("rsh is an expression on the subcircuit's w and nf; a name the card lacks is refused")
    assert card.value("rsh") == pytest.approx(89.1 * 1 / 1.5 + 443.5)
    with pytest.raises(ModelCardError, match="nokit is not set"):
        card.value("nokit")


def test_scope_evaluates_spice_expressions():
    print("scale suffixes, ^ for power, functions and nested names")
    scope = Scope({"a": ("{2u * 3}", "case"), "b": ("'a ^ 2 + sqrt(4)'", "case"), "c": ("1meg", "case"),
                   "d": ("{b + agauss(0, 1, 1) * switch}", "case"), "switch": ("0", "case"),
                   "e": ("'b * 2'", "case")})
    assert scope.value("a") == pytest.approx(6e-6)
    assert scope.value("b") == pytest.approx(36e-12 + 2)
    assert scope.value("c") == 1e6
    assert scope.value("e") == pytest.approx(2 * scope.value("b"))
    assert scope.value("d") == scope.value("b")


@pytest.mark.parametrize("texts, message", [
    ({"a": ("{b + 1}", "case"), "b": ("{a}", "case")}, "refers to itself"),
    ({"a": ("{nokit(1)}", "case")}, "unknown function nokit()"),
    ({"a": ("{1 / 0}", "case")}, "division by zero"),
    ({"a": ("{gauss(1, 0.1, 1)}", "case")}, "depends on a random term"),
])
def test_scope_refuses(texts, message):
    with pytest.raises(ModelCardError, match=re.escape(message)):
        Scope(texts).value("a")


@pytest.mark.parametrize("text, message", [
    ("a = 1 b", "cannot read 'a = 1 b'"),
    ("a = {1} 2", "cannot read 'a = {1} 2'"),
    ("a = {1 + 2 b = 3", "unclosed bracket"),
    ("a = 'b c = 3", "unclosed bracket or quote"),
    ("a = 1) b = 2", "unbalanced ')'"),
    ("a =", "a has no value"),
    ("= 1", "cannot read '= 1'"),
])
def test_assignments_refuse_garbled_text(text, message):
    with pytest.raises(ModelCardError, match=re.escape(message)):
        assignments(text, "case")


def test_unknown_device_corner_and_size_type_refused():
    with pytest.raises(KitError, match="nokit"):
        read_bin("nokit", um(6), um(1.5))
    with pytest.raises(ModelCardError, match="corner: 'nokit'"):
        CardFiles.corner("nokit")
    with pytest.raises(TypeError, match="l: expected Length"):
        read_bin("nfet_g5v0d10v5", 6e-6, um(1.5))
    assert isinstance(read_bin("nfet_g5v0d10v5", um(6), um(1.5)).l, Length)
