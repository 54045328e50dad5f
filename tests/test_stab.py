import numpy as np
import pytest

from support import CASES, ROOT, figures, run, run_bench_on

import wrdata

LOAD = 150e-15
S_NAMES = ["s11", "s21", "s12", "s22"]

# normalized Y of the stand-in, before the bench's output load
STANDIN = {
    "dm": {"reference": 100.0, "y": [[2.0, 0.4], [-6.0, 3.0]], "load": 0.5},
    "cm": {"reference": 25.0, "y": [[1.0, 0.2], [-4.0, 2.0]], "load": 2.0},
}


def expected_s(mode, frequency):
    """S from normalized Y with the load (per-side C seen as C/2 across, 2C in common) added."""
    standin = STANDIN[mode]
    s = []
    for hertz in frequency:
        y = np.array(standin["y"], dtype=complex)
        y[1, 1] += standin["reference"] * 2j * np.pi * hertz * LOAD * standin["load"]
        identity = np.eye(2)
        s.append((identity - y) @ np.linalg.inv(identity + y))
    s = np.array(s)
    return {"s11": s[:, 0, 0], "s21": s[:, 1, 0], "s12": s[:, 0, 1], "s22": s[:, 1, 1]}


def mu(s):
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    return (1 - abs(s["s11"]) ** 2) / (abs(s["s22"] - delta * np.conj(s["s11"]))
                                       + abs(s["s12"] * s["s21"]))


@pytest.fixture(scope="module")
def stab(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stab")
    deck = (ROOT / "benches" / "stab.sp").read_text()
    assert "cop outp 0 150f\ncon outn 0 150f\n" in deck
    run_bench_on(CASES / "stab_standin.cir", "stab", folder, spiceinit="set numdgt=12\n")
    return folder


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_s_parameters_of_the_standin(stab, mode):
    frequency, columns = wrdata.read(stab / f"stab_{mode}.txt", "frequency", S_NAMES)
    expected = expected_s(mode, frequency)
    # the 100 nF blocks sit outside the reference plane; above 100 MHz they move S by under 2e-4
    above = frequency >= 100e6
    assert above.sum() > 80
    for name in S_NAMES:
        error = np.max(np.abs(columns[name][above] - expected[name][above]))
        assert error < 1e-3, f"{mode} {name} off by {error:.3g}"


def test_mu_of_the_standin(stab):
    result = run("mu", stab / "stab_dm.txt", stab / "stab_cm.txt", "--from", 100e6)
    values = figures(result)
    frequency, _ = wrdata.read(stab / "stab_dm.txt", "frequency")
    above = frequency >= 100e6
    dm = mu(expected_s("dm", frequency[above]))
    cm = mu(expected_s("cm", frequency[above]))
    assert values["mu_dm_min"] == pytest.approx(dm.min(), rel=1e-3)
    assert values["mu_cm_min"] == pytest.approx(cm.min(), rel=1e-3)
    assert values["mu_min"] == pytest.approx(min(dm.min(), cm.min()), rel=1e-3)
