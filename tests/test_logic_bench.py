import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

LAW = [1.16 + 2.5e-3 * code for code in range(32)]


def printed(vouts, codes=None):
    codes = range(len(vouts)) if codes is None else codes
    lines = ["Circuit: trim divider tap law for the logic bench", "No. of Data Rows : 1"]
    for code, vout in zip(codes, vouts):
        lines += [f"code = {float(code):.12e}", f"vout_code = {vout:.12e}", ""]
    return "\n".join(lines) + "\n"


def test_tap_law_reads_every_code():
    assert logic.tap_law(printed(LAW)) == pytest.approx(LAW, abs=1e-12)


def test_tap_law_takes_names_with_their_plot():
    text = printed(LAW)
    for code in range(32):
        text = text.replace(f"code = {float(code):.12e}\nvout_code", f"const.code = {float(code):.12e}\nop{code + 1}.vout_code")
    assert text.count("const.code") == 32
    assert logic.tap_law(text) == pytest.approx(LAW, abs=1e-12)


def test_tap_law_needs_all_codes():
    with pytest.raises(ValueError, match="32 code"):
        logic.tap_law(printed(LAW[:31]))


def test_tap_law_needs_codes_in_order():
    codes = list(range(32))
    codes[5], codes[6] = 6, 5
    with pytest.raises(ValueError, match="pair 5"):
        logic.tap_law(printed(LAW, codes))


def test_tap_law_refuses_a_code_without_value():
    text = printed(LAW).replace("vout_code = 1.200000000000e+00", "")
    with pytest.raises(ValueError):
        logic.tap_law(text)


def test_tap_law_refuses_garbled_values():
    with pytest.raises(ValueError, match="unreadable"):
        logic.tap_law(printed(LAW).replace("vout_code = 1.200000000000e+00", "vout_code = 1.2e+0x"))
    with pytest.raises(ValueError, match="not above VREF"):
        logic.tap_law(printed(LAW).replace("vout_code = 1.200000000000e+00", "vout_code = nan"))
    with pytest.raises(ValueError, match="not above VREF"):
        logic.tap_law(printed([-vout for vout in LAW]))


def test_table_is_microvolts_in_hex():
    lines = logic.table_hex(LAW).split("\n")
    assert lines[0] == "0011b340"
    assert lines[16] == f"{1_200_000:08x}"
    assert lines[31] == "0012e1fc"
    assert lines[32] == ""


def test_table_rounds_to_the_nearest_microvolt():
    law = list(LAW)
    law[16] = 1.2000004
    law[17] = 1.2025006
    lines = logic.table_hex(law).split("\n")
    assert int(lines[16], 16) == 1_200_000
    assert int(lines[17], 16) == 1_202_501


def test_table_must_rise_at_every_code():
    swapped = list(LAW)
    swapped[5], swapped[6] = swapped[6], swapped[5]
    with pytest.raises(ValueError, match="code 5 to 6"):
        logic.table_hex(swapped)
    with pytest.raises(ValueError, match="code 0 to 1"):
        logic.table_hex(LAW[::-1])
    flat = list(LAW)
    flat[9] = flat[8] + 2e-7
    with pytest.raises(ValueError, match="code 8 to 9"):
        logic.table_hex(flat)
    with pytest.raises(ValueError, match="32 values"):
        logic.table_hex(LAW[:30])


def test_figures_are_read_in_either_order():
    assert logic.figures("checked 3 searches\nfailures = 7\nunknown_outputs = 0\n") == \
        {"failures": 7, "unknown_outputs": 0}
    assert logic.figures("unknown_outputs = 12\nfailures = 0\n") == {"failures": 0, "unknown_outputs": 12}


def test_figures_must_be_there_once():
    with pytest.raises(ValueError, match="unknown_outputs"):
        logic.figures("failures = 0\n")
    with pytest.raises(ValueError, match="found 2"):
        logic.figures("failures = 0\nfailures = 1\nunknown_outputs = 0\n")
    with pytest.raises(ValueError):
        logic.figures("")


@pytest.mark.parametrize("value", ["-1", "1.5", "3x", "", "x"])
def test_garbled_figures_fail(value):
    with pytest.raises(ValueError, match="not a count"):
        logic.figures(f"failures = {value}\nunknown_outputs = 0\n")


def test_deck_reads_the_netlist_under_test():
    text = logic.deck("/run/header.spice", "/run/netlist.spice")
    assert text.split("\n")[0] == "trim divider tap law for the logic bench"
    assert '.include "/run/header.spice"' in text
    assert '.include "/run/netlist.spice"' in text
    assert "vsupply vdd 0 dc {vdd}" in text
    assert "let bit4 = floor(code / 16) - 2 * floor(code / 32)" in text
    assert "let vout_code = 0.8 * v(vout) / v(vfb)" in text
