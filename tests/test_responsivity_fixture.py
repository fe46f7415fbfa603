"""The responsivity bench draws its bias table from a copy of det_core's detecting npn and base resistor, and the
slicer bench drives bb_amp from a copy of its shunt, replica and decoupling. Each copy must stay the device that
det_core holds."""
import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")


def line(path, name):
    with open(os.path.join(ROOT, path)) as handle:
        found = [text for text in handle if text.split()[:1] == [name]]
    assert len(found) == 1, f"{path}: {len(found)} lines for {name}"
    return found[0].split(";")[0]


def params(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def test_fixture_npn_is_the_detecting_npn():
    core, fixture = line("circuits/det_core.sp", "xqdet"), line("benches/responsivity.sp", "xqfixture")
    assert core.split()[5] == fixture.split()[5] == "npn13G2"
    assert params(core)["Nx"] == params(fixture)["Nx"]
    assert params(fixture)["mm_ok"] == "0"


def test_fixture_base_resistor_is_r_b():
    core, fixture = line("circuits/det_core.sp", "xrbase"), line("benches/responsivity.sp", "xrb_fixture")
    assert core.split()[4] == fixture.split()[4]
    for key in ("w", "l", "b"):
        assert params(core)[key] == params(fixture)[key]


# SLICER BENCH
COPIED = ["xrshunt1", "xrshunt2", "xcdecouple", "xcrep"] + [f"xrrep{unit}" for unit in range(1, 21)]


def test_slicer_bench_shunts_match_det_core():
    for name in COPIED:
        core, copy = line("circuits/det_core.sp", name), line("benches/slicer.sp", name)
        model = 3 if name.startswith("xc") else 4
        assert core.split()[model] == copy.split()[model], name
        assert params(core) == params(copy), name
