import math
from pathlib import Path

import pytest

from benches.noise_roles import NoiseError, block_types, check, devices, read_terms, role, split

CASES = Path(__file__).parent / "cases"
TYPES = {"xbias": "locsine_bias", "xfx": "locsine_fold", "xgb": "locsine_gm", "xtvt": "locsine_tvt",
         "xmrxp": "sg13_lv_nmos", "xrxp": "rppd", "xcxp": "cap_cmim"}


def test_block_types():
    assert block_types(CASES / "noise_top.spice") == TYPES


def test_whole_device_vectors_are_left_out():
    found = devices(read_terms(CASES / "noise_terms.txt"))
    assert sorted(found["n.xdut.xfx.xmsp.nsg13_lv_nmos"]) == [("flicker", 0.0), ("flicker", 1.2e-4), ("idid", 3e-4)]
    assert sorted(found["n.xdut.xtvt.xrs0.nr1"]) == [("body 1/f noise", 0.0), ("body thermal noise", 1e-4)]
    assert found["n.xdut.xnew.xm1.nsg13_lv_nmos_idid"] == [("", 1e-4)]
    assert len(found) == 5


def test_split_known_answer():
    result = split(read_terms(CASES / "noise_terms.txt"), TYPES)
    assert result.power["fold sources"] == pytest.approx(1.2e-4**2 + 3e-4**2, rel=1e-9)
    assert result.flicker["fold sources"] == pytest.approx(1.2e-4**2, rel=1e-9)
    assert result.power["unit pairs"] == pytest.approx(2e-4**2 + 1e-4**2, rel=1e-9)
    assert result.power["input transconductor degeneration"] == pytest.approx(1e-8, rel=1e-9)
    assert result.power["reference source resistors"] == pytest.approx(4.9e-9, rel=1e-9)
    assert result.other == ["n.xdut.xnew.xm1.nsg13_lv_nmos_idid"]
    assert result.summed == pytest.approx(4.2343830719e-4, rel=1e-9)
    assert abs(result.difference) < 1e-9
    check("case", result)


def test_missing_term_fails_the_sum():
    result = split(read_terms(CASES / "noise_terms_missing_term.txt"), TYPES)
    assert result.difference == pytest.approx(math.sqrt(1 - 1e-8 / 4.2343830719e-4**2) - 1, rel=1e-6)
    with pytest.raises(NoiseError, match="miss onoise_total by -2.83%"):
        check("case", result)


@pytest.mark.parametrize(
    "device, expected",
    [
        ("n.xdut.xfx.xmsp.nsg13_lv_pmos", "fold sources"),
        ("n.xdut.xfx.xrsn.nr1", "fold sources"),
        ("n.xdut.xfx.xmgp.nsg13_lv_pmos", "fold common gates"),
        ("n.xdut.xfx.xmcn.nsg13_lv_nmos", "fold cascodes"),
        ("n.xdut.xfx.xmbp.nsg13_lv_nmos", "fold pull-downs"),
        ("n.xdut.xfx.xmfn.nsg13_lv_nmos", "fold pull-downs"),
        ("n.xdut.xfx.xmlp.nsg13_lv_nmos", "phase lead"),
        ("r.xdut.xfx.xclp.r1", "phase lead"),
        ("n.xdut.xgb.xmp.nsg13_lv_pmos", "unit pairs"),
        ("n.xdut.xgb.xmtn.nsg13_lv_pmos", "unit tails"),
        ("n.xdut.xgb.xrs.nr1", "unit degeneration"),
        ("n.xdut.xmrxp.nsg13_lv_nmos", "returns"),
        ("n.xdut.xrryn.nr1", "returns"),
        ("n.xdut.xtvt.xmp2.nsg13_lv_pmos", "input transconductor pairs"),
        ("n.xdut.xtvt.xmt0n.nsg13_lv_pmos", "input transconductor tails"),
        ("n.xdut.xtvt.xsin3z.nsg13_lv_nmos", "input transconductor switches"),
        ("r.xdut.xtvt.xcdp.r1", "input transconductor decoupling"),
        ("n.xdut.xrxp.nr1", "integrator series resistors"),
        ("r.xdut.xcxp.r1", "integrating capacitors"),
        ("n.xdut.xbias.xmseg3.nsg13_lv_nmos", "bias"),
        ("rrefn", "reference source resistors"),
        ("rvcm", "other bench source resistors"),
        ("n.xdut.xtvt.m1.nsg13_lv_pmos", "other"),
        ("n.xdut.xspare.xm1.nsg13_lv_nmos", "other"),
        ("vclk", "other"),
    ],
)
def test_roles(device, expected):
    assert role(device, TYPES) == expected


@pytest.mark.parametrize(
    "name, message",
    [
        ("noise_terms_garbled.txt", r"noise_terms_garbled\.txt:6: not a line 'name = value'"),
        ("noise_terms_no_total.txt", r"no onoise_total"),
        ("noise_terms_absent.txt", r"noise_terms_absent\.txt: no such file"),
        ("wrdata_empty.txt", r"no onoise_total"),
    ],
)
def test_bad_terms_file(name, message):
    with pytest.raises(NoiseError, match=message):
        read_terms(CASES / name)
