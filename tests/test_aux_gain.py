import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import aux_gain  # noqa: E402

NETLIST = """* blocks
.subckt ldo_ota vdd vss a1 d
xmo a1 vint s vss sg13_lv_nmos w=1u l=1u
.ends ldo_ota
.subckt ldo_aux vdd vss vref vfb d nbias pbias run ov vset
xm2 vint vfb tail vss sg13_lv_nmos w=0.5u l=2u ng=2
xci vint vss cap_cmim w=36u l=36u
xmo vdd vint sa vss sg13_lv_nmos w=8u l=1u ng=2
xmr pa vset sb vss sg13_lv_nmos w=8u l=1u ng=2
xmtn vint runb vset vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends ldo_aux
"""


def aux_lines(text):
    start = text.index(".subckt ldo_aux")
    return text[start:text.index(".ends ldo_aux", start)].split("\n")


def test_driver_moves_to_the_probe_node():
    lines = aux_lines(aux_gain.broken(NETLIST))
    assert "xmo vdd vintb sa vss sg13_lv_nmos w=8u l=1u ng=2" in lines
    assert "vprobe vintb vint dc 0 ac 1" in lines
    assert "iprobe 0 vintb dc 0 ac 0" in lines


def test_other_devices_on_vint_stay():
    text = aux_gain.broken(NETLIST)
    lines = aux_lines(text)
    assert "xci vint vss cap_cmim w=36u l=36u" in lines
    assert "xmtn vint runb vset vss sg13_lv_nmos w=2u l=0.13u ng=1" in lines
    assert "xmr pa vset sb vss sg13_lv_nmos w=8u l=1u ng=2" in lines
    # a device of the same name in another block is left alone
    assert "xmo a1 vint s vss sg13_lv_nmos w=1u l=1u" in text


def test_missing_block_fails():
    with pytest.raises(ValueError):
        aux_gain.broken(NETLIST.replace("ldo_aux", "ldo_other"))


def test_missing_driver_fails():
    with pytest.raises(ValueError):
        aux_gain.broken(NETLIST.replace("xmo vdd vint", "xmo vdd vx"))
