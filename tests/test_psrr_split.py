import cmath
import math

import numpy as np
import pytest

from baoweave_bench import psrr_split
from baoweave_bench.tone import MeasureError

F_IF, F_RF = 10e6, 925e6
LO_GEN = """.subckt lo_gen clk_i clk_q lo0 lo1 lo2 lo3 vdd vss
XMi_first_p i_inverted clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.48 l=0.15
XMd0_n lo0 down0 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15
XMd0_p lo0 up0 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15
XMd1_p lo1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15
XMd2_p lo2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15
XMd3_p lo3 up3 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15
.ends
.subckt tia inp inn vdd vss
.ends
"""
HEADER = "* ss_cold\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp -20\n"


def grid(stop=182e-9):
    return np.arange(0.0, stop, 7e-12)


def run_table(leak_i=0.0, leak_q=0.0, rippled=None, ripple=10e-3, supply_ripple=0.0, emf=0.0,
              wanted=(0.0, 0.0)):
    """I and Q outputs of a wanted tone and a leak of the ripple, which sits on vdd_rippled for a
    domain's run and on vdd for the whole supply's."""
    time = grid()
    omega = 2 * math.pi * F_IF
    ripple_wave = ripple * np.sin(omega * time)
    table = {"time": time, "v(vdd)": 1.62 + supply_ripple * np.sin(omega * time),
             "v(src1)": emf * np.cos(2 * math.pi * F_RF * time)}
    if rippled:
        table["v(xdut.vdd_rippled)"] = table["v(vdd)"] + ripple_wave
    for channel, leak, tone_amplitude in (("i", leak_i, wanted[0]), ("q", leak_q, wanted[1])):
        magnitude, phase = abs(leak), cmath.phase(leak) if leak else 0.0
        output = magnitude * (ripple if rippled else supply_ripple) * np.sin(omega * time + phase)
        output = output + tone_amplitude * np.cos(omega * time)
        plus, minus = ("out_ip", "out_in") if channel == "i" else ("out_qp", "out_qn")
        table[f"v({plus})"] = 0.6 + output / 2
        table[f"v({minus})"] = 0.6 - output / 2
    return table


def tables(leaks_i, leaks_q, gain=100.0):
    emf = 2e-3
    result = {"signal": run_table(emf=emf, wanted=(gain * emf / 2, gain * emf / 2))}
    for name in psrr_split.DOMAINS:
        result[name] = run_table(leaks_i[name], leaks_q[name], rippled=True)
    total_i = sum(leaks_i.values())
    total_q = sum(leaks_q.values())
    result["all"] = run_table(total_i, total_q, supply_ripple=10e-3)
    return result


def test_split_moves_only_the_driver_pmos():
    split = psrr_split.split_lo_gen(LO_GEN)
    body = split[split.index(".subckt lo_gen_split"):]
    assert body.startswith(".subckt lo_gen_split clk_i clk_q lo0 lo1 lo2 lo3 vdd vdd_drive vss")
    assert body.count("vdd_drive vdd_drive") == 4
    assert "XMi_first_p i_inverted clk_i vdd vdd" in body
    assert "XMd0_n lo0 down0 vss vss" in body
    assert split.startswith(LO_GEN)


def test_split_refuses_a_lo_gen_without_four_drivers():
    with pytest.raises(MeasureError):
        psrr_split.split_lo_gen(LO_GEN.replace("XMd3_p lo3 up3 vdd vdd", "XMd3_p lo3 up3 vss vdd"))
    with pytest.raises(MeasureError):
        psrr_split.split_lo_gen(".subckt tia inp inn vdd vss\n.ends\n")


def test_sample_header_sets_the_switch_and_seed():
    header = psrr_split.sample_header(HEADER, 4)
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=4" in header
    assert "MC_MM_SWITCH=0" not in header and "seed=1" not in header
    with pytest.raises(MeasureError):
        psrr_split.sample_header(HEADER.replace(".option seed=1 \n", ""), 4)
    with pytest.raises(MeasureError):
        psrr_split.sample_header(HEADER, 0)


def test_each_run_rewires_its_own_domain_only():
    runs = psrr_split.domain_runs()
    assert set(runs) == {"signal", "all", *psrr_split.DOMAINS}
    _, lines = runs["lo_drive"]
    assert lines[psrr_split.XLO].endswith("vdd vdd_rippled vss lo_gen_split")
    _, lines = runs["lo_gate"]
    assert lines[psrr_split.XLO].endswith("vdd_rippled vdd vss lo_gen_split")
    _, lines = runs["tia"]
    assert lines[psrr_split.XTI].endswith("vbp_tia vdd_rippled vss tia")
    assert psrr_split.XA1 not in lines
    _, lines = runs["signal"]
    assert lines[psrr_split.XLO].endswith("vdd vdd vss lo_gen_split")


def test_leaks_and_their_sum_against_known_phasors():
    leaks_i = {"lo_gate": 0.02j, "lo_drive": 0.13, "array": -0.06, "tia": 0.05j, "other": 0.001}
    leaks_q = {name: value / 10 for name, value in leaks_i.items()}
    figures = psrr_split.split_figures(tables(leaks_i, leaks_q))
    assert figures["gain_i_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["leak_i_lo_drive_vv"] == pytest.approx(0.13, rel=0.01)
    assert figures["phase_i_array_deg"] == pytest.approx(180.0, abs=1) or \
        figures["phase_i_array_deg"] == pytest.approx(-180.0, abs=1)
    assert figures["phase_i_lo_gate_deg"] == pytest.approx(90.0, abs=1)
    total = abs(sum(leaks_i.values()))
    assert figures["leak_i_sum_vv"] == pytest.approx(total, rel=0.01)
    assert figures["leak_i_all_vv"] == pytest.approx(total, rel=0.01)
    assert figures["psrr_i_lo_drive_db"] == pytest.approx(20 * math.log10(100 / 0.13), abs=0.05)
    assert figures["leak_q_lo_drive_vv"] == pytest.approx(0.013, rel=0.01)


def test_a_leak_of_twice_the_size_reads_twice():
    leaks = {"lo_gate": 0.001, "lo_drive": 0.1, "array": 0.001j, "tia": 0.001, "other": 0.001}
    once = psrr_split.split_figures(tables(leaks, leaks))
    doubled = psrr_split.split_figures(tables({**leaks, "lo_drive": 0.2}, leaks))
    assert doubled["leak_i_lo_drive_vv"] == pytest.approx(2 * once["leak_i_lo_drive_vv"], rel=0.01)
    assert doubled["psrr_i_lo_drive_db"] == pytest.approx(once["psrr_i_lo_drive_db"] - 6.02, abs=0.05)


def test_a_domain_run_with_ripple_on_the_main_supply_fails():
    leaks = {name: 0.01 for name in psrr_split.DOMAINS}
    runs = tables(leaks, leaks)
    runs["tia"] = run_table(0.01, 0.01, rippled=True, supply_ripple=5e-3)
    with pytest.raises(MeasureError):
        psrr_split.split_figures(runs)


def test_a_run_without_ripple_or_cut_short_fails():
    leaks = {name: 0.01 for name in psrr_split.DOMAINS}
    runs = tables(leaks, leaks)
    runs["array"] = run_table(0.01, 0.01, rippled=True, ripple=0.0)
    with pytest.raises(MeasureError):
        psrr_split.split_figures(runs)
    runs = tables(leaks, leaks)
    runs["other"] = {name: values[runs["other"]["time"] < 150e-9] for name, values in runs["other"].items()}
    with pytest.raises(MeasureError):
        psrr_split.split_figures(runs)
    runs = tables(leaks, leaks)
    del runs["lo_gate"]["v(xdut.vdd_rippled)"]
    with pytest.raises(MeasureError):
        psrr_split.split_figures(runs)


def test_table_has_a_row_a_run_in_order():
    leaks = {"lo_gate": 0.02j, "lo_drive": 0.13, "array": -0.06, "tia": 0.05j, "other": 0.001}
    text = psrr_split.table_text(psrr_split.split_figures(tables(leaks, leaks)))
    rows = [line.split()[0] for line in text.splitlines()[2:]]
    assert rows == list(psrr_split.DOMAINS) + ["sum", "all"]
    assert text.splitlines()[3].split()[1] == "0.1300"
    assert text.splitlines()[4].split()[1] == "0.0600"

