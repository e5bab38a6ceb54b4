import cmath
import math

import numpy as np
import pytest

from baoweave_bench import gain, noise, notch, psrr, walk
from baoweave_bench.tone import MeasureError

F_IF, F_RF = 10e6, 925e6


def grid(stop=281e-9):
    return np.arange(0.0, stop, 7e-12)


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


def receiver_table(i_amp=0.1, q_amp=0.1, q_lead=math.pi / 2, emf=6.3e-3, zin=(60 + 0j, 60 + 0j)):
    time = grid()
    table = {"time": time}
    table["v(out_ip)"] = 0.6 + cosine(time, i_amp / 2, F_IF)
    table["v(out_in)"] = 0.6 - cosine(time, i_amp / 2, F_IF)
    table["v(out_qp)"] = 0.6 + cosine(time, q_amp / 2, F_IF, q_lead)
    table["v(out_qn)"] = 0.6 - cosine(time, q_amp / 2, F_IF, q_lead)
    for path, impedance in zip((1, 2), zin):
        divider = impedance / (impedance + 50)
        table[f"v(src{path})"] = cosine(time, emf, F_RF)
        table[f"v(rf{path})"] = cosine(time, emf * abs(divider), F_RF, cmath.phase(divider))
    return table


def test_gain_is_output_over_half_the_emf():
    figures = gain.gain_figures(receiver_table(i_amp=0.1, emf=6.3e-3))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.1 / 3.15e-3), abs=0.02)
    assert figures["gain_db"] != pytest.approx(20 * math.log10(0.1 / 6.3e-3), abs=1)


def test_gain_over_one_if_period_ignores_lo_ripple():
    table = receiver_table(i_amp=0.1, emf=6.3e-3)
    spikes = cosine(table["time"], 0.05, 915e6, 0.3) + cosine(table["time"], 0.02, 1830e6)
    table["v(out_ip)"] = table["v(out_ip)"] + spikes
    figures = gain.gain_figures(table)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.1 / 3.15e-3), abs=0.01)


def test_gain_run_shorter_than_one_if_period_and_half_an_lo_period_fails():
    table = receiver_table()
    short = {name: values[table["time"] < 140.3e-9] for name, values in table.items()}
    with pytest.raises(MeasureError):
        gain.gain_figures(short)
    enough = {name: values[table["time"] < 141e-9] for name, values in table.items()}
    gain.gain_figures(enough)


def test_quadrature_sign_and_balance():
    straight = gain.gain_figures(receiver_table(q_amp=0.09))
    assert straight["q_lead_deg"] == pytest.approx(90, abs=0.2)
    assert straight["iq_gain_error_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.02)
    inverted = gain.gain_figures(receiver_table(q_lead=-math.pi / 2))
    assert inverted["iq_phase_error_deg"] == pytest.approx(180, abs=0.2)


def test_input_impedance_and_worst_return_loss_in_both_orders():
    first = gain.gain_figures(receiver_table(zin=(100 + 0j, 60 + 0j)))
    second = gain.gain_figures(receiver_table(zin=(60 + 0j, 100 + 0j)))
    assert first["zin1_re_ohm"] == pytest.approx(100, rel=0.01)
    assert first["zin2_im_ohm"] == pytest.approx(0, abs=0.5)
    assert first["return_loss_db"] == pytest.approx(-20 * math.log10(50 / 150), abs=0.05)
    assert second["return_loss_db"] == pytest.approx(first["return_loss_db"], abs=0.05)


def test_reactive_input_keeps_its_sign():
    figures = gain.gain_figures(receiver_table(zin=(40 - 20j, 40 - 20j)))
    assert figures["zin1_im_ohm"] == pytest.approx(-20, abs=0.5)


def test_notch_takes_the_shallower_channel_in_both_orders():
    reference = receiver_table(i_amp=0.2, q_amp=0.2)
    i_worse = notch.notch_figures(reference, receiver_table(i_amp=0.02, q_amp=0.002))
    q_worse = notch.notch_figures(reference, receiver_table(i_amp=0.002, q_amp=0.02))
    assert i_worse["depth_db"] == pytest.approx(20, abs=0.05)
    assert q_worse["depth_db"] == pytest.approx(20, abs=0.05)
    assert i_worse["depth_q_db"] == pytest.approx(40, abs=0.05)


def test_walk_errors_are_absolute():
    amplitudes = {1: 1.0, 2: 2.2, 4: 3.6, 8: 8.0}
    figures = walk.walk_figures(amplitudes)
    assert figures["error_2_pct"] == pytest.approx(10)
    assert figures["error_4_pct"] == pytest.approx(10)
    assert figures["error_8_pct"] == pytest.approx(0)


def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for module in (gain, notch, walk, psrr, noise):
        with pytest.raises(MeasureError):
            module.measure()


def test_startup_takes_the_slowest_node_in_both_orders():
    from baoweave_bench import startup
    time = np.linspace(0, 2.2e-6, 22001)
    fast = 0.9 * (1 - np.exp(-np.clip(time - 200e-9, 0, None) / 20e-9))
    slow = 1.2 * (1 - np.exp(-np.clip(time - 200e-9, 0, None) / 100e-9))
    expected = 100e-9 * math.log(1.2 / 0.01) * 1e9
    for order in ((fast, slow), (slow, fast)):
        figures = startup.startup_figures({"time": time, "v(a)": order[0], "v(b)": order[1]})
        assert figures["settle_ns"] == pytest.approx(expected, abs=2)


def test_startup_that_never_settles_fails():
    from baoweave_bench import startup
    time = np.linspace(0, 2.2e-6, 22001)
    with pytest.raises(MeasureError):
        startup.startup_figures({"time": time, "v(a)": time * 1e5})



def second_order_step(time, zeta, gain, droop_tau=2e-9, step=10e-9, natural=2 * math.pi * 5e9):
    t = np.clip(time - step, 0, None)
    damped = natural * math.sqrt(max(1 - zeta ** 2, 1e-12))
    if zeta < 1:
        shape = 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    else:
        shape = 1 - np.exp(-natural * t) * (1 + natural * t)
    return 0.9 + gain * shape * np.exp(-t / droop_tau)


@pytest.mark.parametrize("gain_sign", [1, -1])
def test_step_overshoot_of_a_known_second_order_response(gain_sign):
    from baoweave_bench.step import overshoot_pct
    time = np.arange(8e-9, 13e-9, 2e-12)
    zeta = 0.4
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    measured = overshoot_pct(time, second_order_step(time, zeta, gain_sign * 0.01))
    assert measured == pytest.approx(expected, abs=2)


def test_step_without_ringing_reads_near_zero():
    from baoweave_bench.step import overshoot_pct
    time = np.arange(8e-9, 13e-9, 2e-12)
    assert overshoot_pct(time, second_order_step(time, 1.0, -0.01)) < 1


def test_step_run_that_ends_early_fails():
    from baoweave_bench.step import overshoot_pct
    time = np.arange(8e-9, 10.8e-9, 2e-12)
    with pytest.raises(MeasureError):
        overshoot_pct(time, second_order_step(time, 0.5, 0.01))


def test_step_reads_the_unit_output_of_schematic_and_extracted_arrays():
    from baoweave_bench.step import unit_output
    time = np.arange(0, 1e-9, 1e-12)
    schematic = {"time": time, "v(xa.xu1.out)": time * 2}
    extracted = {"time": time, "v(xa.xu1_out)": time * 3}
    assert unit_output(schematic) is schematic["v(xa.xu1.out)"]
    assert unit_output(extracted) is extracted["v(xa.xu1_out)"]
    with pytest.raises(MeasureError, match="xu1_out"):
        unit_output({"time": time, "v(xa.xu2_out)": time})
