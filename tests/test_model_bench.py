import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * np.pi * np.array(model.FREQUENCIES)


def test_droop_error_known_answers():
    assert model.droop_error_pct(90, 100) == pytest.approx(-10)
    assert model.droop_error_pct(110, 100) == pytest.approx(10)
    assert model.droop_error_pct(200, 100) == pytest.approx(100)
    assert model.droop_error_pct(100, 200) == pytest.approx(-50)


@pytest.mark.parametrize("model_mv, transistor_mv", [(90, 0), (0, 100), (-90, 100), (math.nan, 100), (90, math.inf)])
def test_droop_error_refuses_bad_droops(model_mv, transistor_mv):
    with pytest.raises(ValueError):
        model.droop_error_pct(model_mv, transistor_mv)


def test_power_law_square_law():
    # i = 1e-4 (1 + 5 v)^2 has gm 1 mS at 0.1 mA and reaches 0.225 mA at 0.1 V
    assert model.power_law(1e-4, 1e-3, 2.25e-4, 0.1) == pytest.approx(0.5, abs=1e-6)


def test_power_law_steeper_stage():
    exponent = 0.8
    current = 1e-4 * (1 + (1 - exponent) * 10 * 0.15) ** (1 / (1 - exponent))
    assert model.power_law(1e-4, 1e-3, current, 0.15) == pytest.approx(exponent, abs=1e-6)


@pytest.mark.parametrize("arguments", [(1e-4, 1e-3, 2.25e-4, 0), (1e-4, 1e-3, 0.5e-4, 0.1),
                                       (1e-4, 0, 2.25e-4, 0.1), (1e-4, 1e-3, 1.05e-4, 0.1)])
def test_power_law_refuses(arguments):
    with pytest.raises(ValueError):
        model.power_law(*arguments)


def forward(amplifier, miller, lag, aux, tau):
    return -amplifier - 1j * OMEGA * miller / (1 + 1j * OMEGA * lag) - aux / (1 + 1j * OMEGA * tau)


def test_fit_forward_recovers_its_terms():
    found = model.fit_forward(forward(4e-6, 0.66e-12, 0.9e-9, 0.8e-3, 8e-6))
    for value, expected in zip(found, (4e-6, 0.66e-12, 0.9e-9, 0.8e-3, 8e-6)):
        assert value == pytest.approx(expected, rel=0.06)


def test_fit_forward_sees_a_doubled_amplifier():
    single = model.fit_forward(forward(4e-6, 0.66e-12, 0.9e-9, 0.8e-3, 8e-6))[0]
    double = model.fit_forward(forward(8e-6, 0.66e-12, 0.9e-9, 0.8e-3, 8e-6))[0]
    assert double / single == pytest.approx(2, rel=0.1)


def test_fit_forward_refuses_a_reversed_path():
    with pytest.raises(ValueError):
        model.fit_forward(-forward(4e-6, 0.66e-12, 0.9e-9, 0.8e-3, 8e-6) ** 2 * 1e3)


NETWORK = (51e3, 1.5e-6, 2.0e-12, 0.15e-12)


def shift_measurements(network):
    resistance, conductance, bypass, gate = network
    lsh = 1 / resistance + conductance + 1j * OMEGA * (bypass + gate)
    return model.shift_transfer(network, OMEGA), lsh


def test_shift_network_known_answer():
    found = model.shift_network(*shift_measurements(NETWORK))
    for value, expected in zip(found, NETWORK):
        assert value == pytest.approx(expected, rel=1e-3)


def test_shift_network_sees_the_sink():
    # a sink of 10 MOhm in place of 0.67 MOhm passes more of a1 at dc
    ratio, lsh = shift_measurements((51e3, 0.1e-6, 2.0e-12, 0.15e-12))
    found = model.shift_network(ratio, lsh)
    assert found[1] == pytest.approx(0.1e-6, rel=1e-3)
    assert ratio[0].real == pytest.approx(1 / (1 + 51e3 * 0.1e-6), rel=1e-6)


def test_shift_admittance_is_the_series_path():
    resistance, conductance, bypass, gate = NETWORK
    found = model.shift_admittance(NETWORK, OMEGA)
    assert found[0].real == pytest.approx(1 / (resistance + 1 / conductance), rel=1e-3)
    assert found[-1].imag / OMEGA[-1] == pytest.approx(bypass * gate / (bypass + gate), rel=0.01)


def test_shift_network_refuses_a_gain():
    ratio, lsh = shift_measurements(NETWORK)
    with pytest.raises(ValueError):
        model.shift_network(np.full(len(OMEGA), 1.5 + 0j), lsh)
    with pytest.raises(ValueError):
        model.shift_network(ratio, -lsh)


def test_shift_network_refuses_a_second_pole():
    # a pole at 3 MHz after the shift is no longer the lumped network
    ratio, lsh = shift_measurements(NETWORK)
    with pytest.raises(ValueError):
        model.shift_network(ratio / (1 + 1j * OMEGA / (2 * np.pi * 3e6)), lsh)


def write_columns(path, columns):
    rows = [[f] + [part for value in values for part in (f, value.real, value.imag)][1:]
            for f, values in zip(model.FREQUENCIES, zip(*columns))]
    path.write_text("".join(" ".join(f"{x:.10e}" for x in row) + "\n" for row in rows))


def test_admittance_reads_complex_columns(tmp_path):
    first = np.linspace(1, 2, len(model.FREQUENCIES)) + 1j
    second = -np.linspace(3, 4, len(model.FREQUENCIES)) - 2j
    write_columns(tmp_path / "a.txt", [first, second])
    found = model.admittance(tmp_path / "a.txt", ["v", "i"])
    assert np.allclose(found["v"], first)
    assert np.allclose(found["i"], second)


def test_admittance_refuses_garbled_files(tmp_path):
    write_columns(tmp_path / "a.txt", [np.ones(len(model.FREQUENCIES)) + 0j])
    with pytest.raises(ValueError):
        model.admittance(tmp_path / "a.txt", ["v", "i"])
    short = "".join(tmp_path.joinpath("a.txt").read_text().splitlines(True)[:-1])
    tmp_path.joinpath("b.txt").write_text(short)
    with pytest.raises(ValueError):
        model.admittance(tmp_path / "b.txt", ["v"])
    tmp_path.joinpath("c.txt").write_text("garbled\n")
    with pytest.raises(ValueError):
        model.admittance(tmp_path / "c.txt", ["v"])
    with pytest.raises(OSError):
        model.admittance(tmp_path / "missing.txt", ["v"])


def test_figure_reads_one_value():
    assert model.figure("x\nratio0 = 0.65\n", "ratio0") == pytest.approx(0.65)
    with pytest.raises(ValueError):
        model.figure("ratio0 = 0.65\nratio0 = 0.66\n", "ratio0")
    with pytest.raises(ValueError):
        model.figure("nothing here\n", "ratio0")
    with pytest.raises(ValueError):
        model.figure("ratio0 = nan\n", "ratio0")
    with pytest.raises(ValueError):
        model.figure("ratio0 = 0.6x5\n", "ratio0")


def test_spread_known_answer():
    mean, sigma = model.spread([1, 2, 3, 4])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError):
        model.spread([1, 2])
    with pytest.raises(ValueError):
        model.spread([1, 2, math.nan])


def test_yield_counts_the_window_both_sides():
    assert model.yield_pct([1.2, 1.219, 1.181, 1.221]) == pytest.approx(75)
    assert model.yield_pct([1.221, 1.179, 1.2, 1.2]) == pytest.approx(50)
    with pytest.raises(ValueError):
        model.yield_pct([])
    with pytest.raises(ValueError):
        model.yield_pct([1.2, math.nan])


def test_mismatch_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
                      ".lib /kit/cornerRES.lib res_typ\n.option seed=1 reltol=1e-4\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = model.mismatch_header(7)
    assert text.count("mos_tt_mismatch") == 2
    assert "seed=7 " in text
    assert "res_typ\n" in text
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    with pytest.raises(ValueError):
        model.mismatch_header(7)


def test_open_core_brings_out_nets(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ldo_comp a b\n.ends\n.subckt ldo_loop vin vout\nx1 a1 g d vout core\n.ends ldo_loop\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    circuit = model.open_core(tmp_path)
    opened = (tmp_path / "core_open.spice").read_text()
    assert opened.startswith(".subckt ldo_loop_open vin vout a1 g d\n")
    assert "a1 g d ldo_loop_open" in circuit.read_text()
    assert "vprobe" not in circuit.read_text()
    netlist.write_text(".subckt ldo_loop vin vout\nx1 a1 d vout core\n.ends\n")
    with pytest.raises(ValueError):
        model.open_core(tmp_path)
    netlist.write_text(".subckt ldo_comp a b\n.ends\n")
    with pytest.raises(ValueError):
        model.open_core(tmp_path)


def synthetic_level(load, sign):
    """One operating point with the small-signal runs of a known a1 and shift."""
    ratio, lsh = shift_measurements(NETWORK)
    a1 = 3.3e-6 + 1j * OMEGA * 0.13e-12 + model.shift_admittance(NETWORK, OMEGA)
    devices = {"mg_ids": 1.92e-4 + sign * 1.1e-3, "md_ids": 1.92e-4 + sign * 1.1e-3, "md_gm": 1.76e-3,
               "mp_ids": 8.2e-4 + sign * 4.5e-3, "mp_gds": 3.6e-5, "mirror_ids": 8.7e-5,
               "mcg_gm": 1.87e-3, "mcg_gmb": 1.75e-4, "mcg_gds": 1.4e-4}
    return dict(devices, load=load, vout=1.193, vfb=0.7953, vin=3.3, vg=2.521 - sign * 0.317,
                vlsh=0.424 + sign * 0.152, forward=forward(1.05e-5 * 0.6667, 0.63e-12, 0.9e-9, 1e-3, 1.4e-5),
                a1=a1, shift=ratio, lsh=lsh, gate=1e-3 + 1j * OMEGA * 1.3e-12, transfer=1j * OMEGA * 0.27e-12,
                cascode=np.full(len(OMEGA), -3.1e-3 + 0j))


def test_parameters_take_a1_less_the_shift():
    values = model.parameters(synthetic_level(0.5e-3, 0), synthetic_level(5e-3, 1))
    assert values["a1_conductance"] == pytest.approx(3.3e-6, rel=1e-3)
    assert values["a1_capacitance"] == pytest.approx(0.13e-12, rel=1e-3)
    for name, expected in zip(("shift_resistance", "shift_conductance", "shift_capacitance", "gain_capacitance"), NETWORK):
        assert values[name] == pytest.approx(expected, rel=1e-3)


def test_every_parameter_is_declared_in_the_model():
    declared = set(re.findall(r"parameter real (\w+)", (ROOT / "model" / "ldo.va").read_text()))
    values = model.parameters(synthetic_level(0.5e-3, 0), synthetic_level(5e-3, 1))
    values["trim_step"] = 2.5e-3
    assert set(values) <= declared
