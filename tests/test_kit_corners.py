import os
import re

from segdblin.ngspice import library_path, run_deck

CASE = os.path.join(os.path.dirname(__file__), "cases", "kit_corner_vth.sp")


def thresholds(corner, folder):
    deck = open(CASE).read().replace("LIBRARY", str(library_path())).replace("CORNER", corner)
    log = run_deck(folder, f"{corner}.sp", deck, "pfet_vth")
    values = {}
    for name in ("nfet_vth", "pfet_vth"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        assert len(found) == 1, f"{corner}: {name} printed {len(found)} times"
        values[name] = abs(float(found[0]))
    return values


def test_fs_has_the_weak_nfet_and_the_strong_pfet(pdk_root, tmp_path):
    print("kit: the fs section weakens the thick-oxide nfet and strengthens the pfet, sf the reverse")
    tt, fs, sf = (thresholds(corner, tmp_path) for corner in ("tt", "fs", "sf"))
    print(f"nfet V_th tt {tt['nfet_vth']:.3f} fs {fs['nfet_vth']:.3f} sf {sf['nfet_vth']:.3f} V")
    print(f"pfet |V_th| tt {tt['pfet_vth']:.3f} fs {fs['pfet_vth']:.3f} sf {sf['pfet_vth']:.3f} V")
    assert fs["nfet_vth"] > tt["nfet_vth"] + 0.03 > sf["nfet_vth"] + 0.06
    assert fs["pfet_vth"] < tt["pfet_vth"] - 0.03 < sf["pfet_vth"] - 0.06
