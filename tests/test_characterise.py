import copy
import math
import re

import pytest

from solvesense import characterise, physics, spice
from solvesense.design import load_design
from solvesense.kits import KitError, load_kit

from conftest import ROOT, need_tool


@pytest.fixture
def kit():
    return copy.deepcopy(load_kit("sky130"))


def test_fit_recovers_known_parameters():
    known = {"n": 1.45, "is_na": 420.0, "vt0": 0.48, "sigma": 0.035}
    points = [(vgs, vds, physics.drain_current(known, 4.0, 0.5, vgs, vds))
              for vgs in characterise.FIT_VGS for vds in characterise.FIT_VDS]
    fitted = characterise.fit_weak_inversion(points, 4.0, 0.5, known["vt0"])
    for key, value in known.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6)
    assert fitted["fit_error_pct"] < 1e-6


def test_pelgrom_fit_on_known_spreads():
    sizes = [(1.0, 0.5), (4.0, 1.0)]
    a_vt = 6.0
    # two values a size, whose spread (ddof = 1) is exactly A_VT / sqrt(W L)
    thresholds = [[0.5 - half, 0.5 + half] for half in
                  (a_vt * 1e-3 / math.sqrt(w * l) / math.sqrt(2) for w, l in sizes)]
    fitted, spread = characterise.fit_pelgrom(sizes, thresholds)
    assert fitted == pytest.approx(a_vt)
    assert spread[0] == pytest.approx(a_vt / math.sqrt(0.5))


def test_every_design_size_is_characterised(kit):
    for kind, sizes in characterise.design_sizes("sky130").items():
        for w, l in sizes:
            physics.device_fit(kit, kind, w, l)


def test_the_study_designs_sizes_are_listed():
    study = ROOT / "design" / "study_sky130" / "fast_bypass.toml"
    mres = load_design(study)["mos"]["mres"]
    assert (mres["w"], mres["l"]) in characterise.design_sizes("sky130")["pmos"]


# Biases off the fit points, each with the fit of its own finger size
CHECKS = [("nmos", 4.0, 0.5, 0.22, 0.15), ("nmos", 0.42, 2.0, 0.17, 0.33), ("pmos", 4.0, 1.0, 0.17, 0.25),
          ("pmos", 4.0, 0.5, 0.23, 0.35), ("pmos", 5.0, 0.35, 0.14, 0.15), ("pmos", 3.0, 0.5, 0.16, 0.2)]


def test_drain_current_against_ngspice(kit, tmp_path):
    need_tool("ngspice")
    lines = ["* fitted drain current against the model", spice.model_header(kit).rstrip(), "vdd vdd 0 0.4"]
    for index, (kind, w, l, vgs, vds) in enumerate(CHECKS):
        model = kit["device"][kind]["model"]
        if kind == "nmos":
            lines += [f"vg{index} g{index} 0 {vgs}", f"vd{index} d{index} 0 {vds}",
                      f"x{index} d{index} g{index} 0 0 {model} w={w} l={l}"]
        else:
            lines += [f"vg{index} g{index} 0 {0.4 - vgs}", f"vd{index} d{index} 0 {0.4 - vds}",
                      f"x{index} d{index} g{index} vdd vdd {model} w={w} l={l}"]
    lines += [".control", "op"]
    for index, (kind, *_) in enumerate(CHECKS):
        lines.append(f'echo "id{index} = $&@m.x{index}.m{kit["device"][kind]["model"]}[id]"')
    lines += [".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", tmp_path, "check.sp")

    for index, (kind, w, l, vgs, vds) in enumerate(CHECKS):
        simulated = abs(float(re.search(rf"^id{index} = (\S+)", output, re.M).group(1)))
        fitted = physics.drain_current(physics.device_fit(kit, kind, w, l), w, l, vgs, vds)
        # a factor of 2 in Is or a lost DIBL term falls outside
        assert 0.8 < fitted / simulated < 1.2, (kind, w, l, fitted, simulated)


def test_missing_size_is_an_error(kit):
    with pytest.raises(KitError, match=r"no weak-inversion fit of nmos at W/L = 4/1 um \(fitted: .*4/0.5"):
        physics.device_fit(kit, "nmos", 4.0, 1.0)
    with pytest.raises(KitError, match=r"at W/L = 3/0.5 um"):
        physics.device_fit(kit, "nmos", 3.0, 0.5)

    design = load_design(ROOT / "design" / "cdet_sky130.toml")
    design["mos"]["mn2"]["l"] = 0.75
    with pytest.raises(KitError, match="W/L = 4/0.75 um"):
        physics.amplifier(design)


@pytest.mark.parametrize("garble", ["number", "negative", "missing", "key", "flat", "string", "none"])
def test_garbled_fit_is_an_error(kit, garble):
    tables = kit["fit"]["nmos"]
    if garble == "number":
        tables["4/0.5"]["n"] = "1.4"
    elif garble == "negative":
        tables["4/0.5"]["is_na"] = -534.0
    elif garble == "missing":
        del tables["4/0.5"]["sigma"]
    elif garble == "key":
        tables["4 by 0.5"] = tables.pop("4/0.5")
    elif garble == "flat":
        kit["fit"]["nmos"] = {"n": 1.39, "is_na": 534.0, "vt0": 0.518, "sigma": 0.018}
    elif garble == "string":
        kit["fit"] = "nmos"
    else:
        del kit["fit"]
    with pytest.raises(KitError, match="fit"):
        physics.device_fit(kit, "nmos", 4.0, 0.5)


def test_missing_ngspice_output_is_an_error():
    output = "vth = 0.5179\ngm = 4.2e-08\ngds = 8.0e-10\ncgg = -4.678e-15\ncgdo = 1.0e-16\ncapbd = 2.0e-15\n"
    with pytest.raises(spice.SpiceError, match="no cgd for nmos"):
        characterise.read_values(output, characterise.QUANTITIES, "nmos")
    with pytest.raises(spice.SpiceError, match="0 of 44 fit points"):
        characterise.read_points(output, "nmos")
