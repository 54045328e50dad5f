import math

import numpy as np
import pytest

from support import write_wrdata

import modelfit
from wrdata import InputError

FREQUENCIES = np.array([1e9, 2e9, 2.5e9])
OMEGA = 2 * math.pi * FREQUENCIES
PORTS = "sdx"
KNOWN = {"aneg": 0.8, "gds": 1.2e-3, "gs": 0.25e-3, "css": 360e-15, "cssx": -190e-15,
         "csd": -17e-15, "csdx": -30e-15, "cds": 22e-15, "cdsx": -56e-15, "cdd": 80e-15,
         "cddx": -2e-15, "cx": 8e-15}


def admittance(side_gm, side_rl, to, come, kind, omega):
    gm = side_gm
    k = KNOWN
    real = {
        ("s", "s", "self"): gm + k["gds"] + k["gs"], ("s", "s", "cross"): -gm * k["aneg"],
        ("s", "d", "self"): -k["gds"], ("d", "s", "self"): -(gm + k["gds"]),
        ("d", "s", "cross"): gm * k["aneg"], ("d", "d", "self"): k["gds"],
        ("x", "x", "self"): 1 / side_rl,
    }.get((to, come, kind), 0.0)
    capacitance = {
        ("s", "s", "self"): k["css"], ("s", "s", "cross"): k["cssx"], ("s", "d", "self"): k["csd"],
        ("s", "d", "cross"): k["csdx"], ("d", "s", "self"): k["cds"], ("d", "s", "cross"): k["cdsx"],
        ("d", "d", "self"): k["cdd"], ("d", "d", "cross"): k["cddx"], ("x", "x", "self"): k["cx"],
    }.get((to, come, kind), 0.0)
    return real + 1j * omega * capacitance


def write_core(folder, gm, rl, pad=200e-15):
    """Port currents of a core made of known elements, as model_blocks.sp writes them."""
    for port in PORTS:
        for mode, drive_n in (("dm", -0.5), ("cm", 0.5)):
            drive = {"p": 0.5, "n": drive_n}
            columns = []
            for terminal in ("s", "d", "x", "pad"):
                for side, other in (("p", "n"), ("n", "p")):
                    if terminal == "pad":
                        current = 1j * OMEGA * pad * drive[side] if port == "s" else 0 * OMEGA
                    else:
                        current = (admittance(gm[side], rl[side], terminal, port, "self", OMEGA) * drive[side]
                                   + admittance(gm[side], rl[side], terminal, port, "cross", OMEGA) * drive[other])
                    columns.append((f"i(va{terminal}{side})", current + 0j))
            write_wrdata(folder / f"core_{port}_{mode}.txt", "frequency", FREQUENCIES, columns)


def test_core_elements_come_back(tmp_path):
    write_core(tmp_path, {"p": 28e-3, "n": 28e-3}, {"p": 270.0, "n": 270.0})
    parameters, residual = modelfit.core_parameters(tmp_path)
    assert parameters["gm"] == pytest.approx(28e-3, rel=1e-9)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-21), name
    assert parameters["rl"] == pytest.approx(270.0, rel=1e-9)
    assert parameters["cpad"] == pytest.approx(200e-15, rel=1e-9)
    assert parameters["dgm"] == pytest.approx(0.0, abs=1e-12)
    assert residual < 1e-12


@pytest.mark.parametrize("gm_p, gm_n, rl_p, rl_n", [(29e-3, 27e-3, 260.0, 280.0), (27e-3, 29e-3, 280.0, 260.0)])
def test_core_imbalance_in_both_orders(tmp_path, gm_p, gm_n, rl_p, rl_n):
    write_core(tmp_path, {"p": gm_p, "n": gm_n}, {"p": rl_p, "n": rl_n})
    parameters, _ = modelfit.core_parameters(tmp_path)
    assert parameters["gm"] == pytest.approx(28e-3, rel=1e-9)
    assert parameters["dgm"] == pytest.approx((gm_p - gm_n) / 28e-3, rel=1e-9)
    assert parameters["rl"] == pytest.approx(270.0, rel=1e-9)
    assert parameters["drl"] == pytest.approx((rl_p - rl_n) / 270.0, rel=1e-9)


def test_core_needs_the_2_ghz_point_and_every_file(tmp_path):
    write_core(tmp_path, {"p": 28e-3, "n": 28e-3}, {"p": 270.0, "n": 270.0})
    with pytest.raises(InputError, match="no point"):
        modelfit.core_parameters(tmp_path, frequency=2.2e9)
    (tmp_path / "core_x_cm.txt").unlink()
    with pytest.raises(InputError, match="cannot read"):
        modelfit.core_parameters(tmp_path)


def test_core_with_a_garbled_line_fails(tmp_path):
    write_core(tmp_path, {"p": 28e-3, "n": 28e-3}, {"p": 270.0, "n": 270.0})
    path = tmp_path / "core_d_dm.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="cannot parse"):
        modelfit.core_parameters(tmp_path)


def write_buffer(folder, transfer, output, input_admittance):
    """Records of a Norton buffer: i_out = -transfer v_x + output v_out, loaded by 150 fF."""
    load = output + 1j * OMEGA * modelfit.LOAD
    columns_in = []
    outputs_in = []
    outputs_out = []
    for side, drive in (("p", 0.5), ("n", -0.5)):
        columns_in.append((f"i(vbx{side})", -input_admittance[side] * drive + 0 * OMEGA))
        outputs_in.append((f"v(out{side})", transfer[side] * drive / load))
        outputs_out.append((f"v(out{side})", drive / load))
    write_wrdata(folder / "buffer_in.txt", "frequency", FREQUENCIES, columns_in + outputs_in)
    write_wrdata(folder / "buffer_out.txt", "frequency", FREQUENCIES, outputs_out)


@pytest.mark.parametrize("gain_p, gain_n", [(0.021, 0.019), (0.019, 0.021)])
def test_buffer_elements_come_back(tmp_path, gain_p, gain_n):
    output = 25e-3 + 1j * OMEGA * 160e-15
    write_buffer(tmp_path, {"p": gain_p + 0j, "n": gain_n + 0j}, output,
                 {"p": 1j * 2 * math.pi * 2e9 * 47e-15, "n": 1j * 2 * math.pi * 2e9 * 47e-15})
    parameters, mean_output = modelfit.buffer_parameters(tmp_path)
    assert parameters["gbt"] == pytest.approx(0.02, rel=1e-9)
    assert parameters["cbt"] == pytest.approx(0.0, abs=1e-20)
    assert parameters["gbo"] == pytest.approx(25e-3, rel=1e-9)
    assert parameters["cbo"] == pytest.approx(160e-15, rel=1e-9)
    assert parameters["cbi"] == pytest.approx(47e-15, rel=1e-9)
    assert parameters["dgb"] == pytest.approx((gain_p - gain_n) / 0.02, rel=1e-9)
    assert mean_output == pytest.approx(25e-3 + 1j * 2 * math.pi * 2e9 * 160e-15)


def test_buffer_without_output_record_fails(tmp_path):
    output = 25e-3 + 1j * OMEGA * 160e-15
    write_buffer(tmp_path, {"p": 0.02 + 0j, "n": 0.02 + 0j}, output, {"p": 0j, "n": 0j})
    (tmp_path / "buffer_out.txt").write_text("")
    with pytest.raises(InputError, match="empty"):
        modelfit.buffer_parameters(tmp_path)


F1 = 2.4e9
F2 = 2.6e9
STEP = 4e-12


def two_tone_currents(path, amplitude, terms, duration=45e-9):
    """Drain currents of two halves i = b1 v + b2 v^2 + b3 v^3, v their own source voltages."""
    time = np.arange(round(duration / STEP) + 1) * STEP
    columns = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        b1, b2, b3 = terms[side]
        source = sign * amplitude * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
        columns.append((f"i(vad{side})", b1 * source + b2 * source ** 2 + b3 * source ** 3))
    return write_wrdata(path, "time", time, columns)


@pytest.mark.parametrize("second_p, second_n", [(0.25, 0.23), (0.23, 0.25)])
def test_half_terms_known_polynomial(tmp_path, second_p, second_n):
    boost = 1.8
    terms = {"p": (-0.053, second_p, 0.66), "n": (-0.053, second_n, 0.66)}
    path = two_tone_currents(tmp_path / "half.txt", 7e-3, terms)
    found = modelfit.half_terms(path, F1, F2, 7e-3, 10e-9, boost - 1)
    # the fundamental carries the third-order term's compression, 9/4 b3 a^2
    assert found["a1p"] == pytest.approx(-0.053 + 2.25 * 0.66 * 7e-3 ** 2, rel=1e-4)
    assert found["a2p"] == pytest.approx(second_p / boost ** 2, rel=1e-3)
    assert found["a2n"] == pytest.approx(second_n / boost ** 2, rel=1e-3)
    assert found["a3p"] == pytest.approx(-0.66 / boost ** 3, rel=1e-3)
    assert found["a3n"] == pytest.approx(-0.66 / boost ** 3, rel=1e-3)


def test_half_terms_reject_a_rising_drain_current_and_a_bad_window(tmp_path):
    path = two_tone_currents(tmp_path / "half.txt", 7e-3, {"p": (0.053, 0.2, 0.0), "n": (-0.053, 0.2, 0.0)})
    with pytest.raises(InputError, match="does not fall"):
        modelfit.half_terms(path, F1, F2, 7e-3, 10e-9, 0.8)
    with pytest.raises(InputError, match="whole periods"):
        modelfit.half_terms(path, F1, F2, 7e-3, 10.2e-9, 0.8)
    with pytest.raises(InputError, match="boost"):
        modelfit.half_terms(path, F1, F2, 7e-3, 10e-9, 1.2)


def test_buffer_terms_known_polynomial(tmp_path):
    gbo, cbo = 25e-3, 160e-15
    time = np.arange(round(45e-9 / STEP) + 1) * STEP
    # Norton current g v + b2 v^2 + b3 v^3 into gbo || (cbo + 150 fF), one tone at a time
    columns = []
    for side, sign, second in (("p", 1.0, 3e-3), ("n", -1.0, 2e-3)):
        output = np.zeros_like(time)
        amplitude = sign * 0.07
        parts = [(F1, 0.02 * amplitude, "sin"), (F2, 0.02 * amplitude, "sin"),
                 (F2 - F1, second * amplitude ** 2, "cos"),
                 (2 * F1 - F2, 0.75 * -2e-3 * amplitude ** 3, "sin")]
        for frequency, current, shape in parts:
            load = gbo + 2j * math.pi * frequency * (cbo + modelfit.LOAD)
            phasor = current / load
            phase = np.angle(phasor) - (np.pi / 2 if shape == "sin" else 0.0)
            output += abs(phasor) * np.cos(2 * np.pi * frequency * time + phase)
        columns.append((f"v(out{side})", output))
    path = write_wrdata(tmp_path / "buffer_tones.txt", "time", time, columns)
    found = modelfit.buffer_terms(path, F1, F2, 0.07, 10e-9, gbo, cbo)
    assert found["b1p"] == pytest.approx(0.02, rel=1e-6)
    assert found["b2p"] == pytest.approx(3e-3, rel=1e-6)
    assert found["b2n"] == pytest.approx(2e-3, rel=1e-6)
    assert found["b3p"] == pytest.approx(-2e-3, rel=1e-6)
    assert found["b3n"] == pytest.approx(-2e-3, rel=1e-6)


def test_model_card_refuses_a_value_that_is_not_finite():
    assert modelfit.model_card("card", {"gm": 0.028}).splitlines() == [".model card tabrix_model", "+ gm=0.028"]
    with pytest.raises(InputError, match="not finite"):
        modelfit.model_card("card", {"gm": math.nan})


def test_noise_densities_per_half(tmp_path):
    for name, value in (("s", 1.6e-21), ("d", 1.5e-21), ("x", 1.2e-22), ("out", 2.0e-18)):
        write_wrdata(tmp_path / f"noise_{name}.txt", "frequency", FREQUENCIES, [("psd", value + 0 * FREQUENCIES)])
    output = 25e-3 + 1j * 2 * math.pi * 2e9 * 160e-15
    found = modelfit.noise_parameters(tmp_path, output)
    assert found["nch"] == pytest.approx(0.75e-21)
    assert found["nsx"] == pytest.approx(0.05e-21)
    assert found["nld"] == pytest.approx(0.6e-22)
    total = abs(output + 1j * 2 * math.pi * 2e9 * modelfit.LOAD) ** 2
    assert found["nbuf"] == pytest.approx(1.0e-18 * total)
    write_wrdata(tmp_path / "noise_out.txt", "frequency", FREQUENCIES, [("psd", -1 + 0 * FREQUENCIES)])
    with pytest.raises(InputError, match="non-negative"):
        modelfit.noise_parameters(tmp_path, output)


def write_shunt(folder, resistance, capacitance, base=1 / 270.0 + 0j, frequencies=FREQUENCIES):
    """x-port currents with the low-gain shunt open and closed: a series RC per half."""
    omega = 2 * math.pi * frequencies
    shunt = 1 / (resistance + 1 / (1j * omega * capacitance))
    open_currents = [("i(vaxp)", 0.5 * base + 0 * omega), ("i(vaxn)", -0.5 * base + 0 * omega)]
    write_wrdata(folder / "core_x_dm.txt", "frequency", frequencies, open_currents)
    closed = [("i(vaxp)", 0.5 * (base + shunt)), ("i(vaxn)", -0.5 * (base + shunt))]
    write_wrdata(folder / "core_x_dm_low_gain.txt", "frequency", frequencies, closed)


def test_shunt_series_rc_comes_back(tmp_path):
    write_shunt(tmp_path, 120.0, 3.5e-12)
    shunt = modelfit.shunt_parameters(tmp_path)
    assert shunt["rsh"] == pytest.approx(120.0, rel=1e-9)
    assert shunt["csh"] == pytest.approx(3.5e-12, rel=1e-9)


def test_shunt_tells_resistance_from_capacitance(tmp_path):
    write_shunt(tmp_path, 60.0, 7e-12)
    shunt = modelfit.shunt_parameters(tmp_path)
    assert shunt["rsh"] == pytest.approx(60.0, rel=1e-9)
    assert shunt["csh"] == pytest.approx(7e-12, rel=1e-9)


def test_shunt_records_swapped_fail(tmp_path):
    write_shunt(tmp_path, 120.0, 3.5e-12)
    high = tmp_path / "core_x_dm.txt"
    low = tmp_path / "core_x_dm_low_gain.txt"
    text = high.read_text()
    high.write_text(low.read_text())
    low.write_text(text)
    with pytest.raises(InputError, match="no series RC"):
        modelfit.shunt_parameters(tmp_path)


def test_shunt_without_low_gain_record_or_with_a_garbled_one_fails(tmp_path):
    write_shunt(tmp_path, 120.0, 3.5e-12)
    low = tmp_path / "core_x_dm_low_gain.txt"
    lines = low.read_text().splitlines()
    low.write_text("\n".join(lines[:2] + ["1e9 garbled"] + lines[3:]) + "\n")
    with pytest.raises(InputError):
        modelfit.shunt_parameters(tmp_path)
    low.unlink()
    with pytest.raises(InputError):
        modelfit.shunt_parameters(tmp_path)


def test_shunt_on_another_sweep_fails(tmp_path):
    write_shunt(tmp_path, 120.0, 3.5e-12)
    other = tmp_path / "other"
    other.mkdir()
    write_shunt(other, 120.0, 3.5e-12, frequencies=FREQUENCIES * 1.1)
    (tmp_path / "core_x_dm_low_gain.txt").write_text((other / "core_x_dm_low_gain.txt").read_text())
    with pytest.raises(InputError, match="one sweep"):
        modelfit.shunt_parameters(tmp_path)
