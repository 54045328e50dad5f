import numpy as np
import pytest

import support  # noqa: F401  (puts measure/ on the path)
import wrdata
from wrdata import InputError

GOOD = """ frequency v(a) v(a) v(b)
 1.0e9 0.5 -0.25 2.0
 2.0e9 0.25 0.75 3.0
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_complex_pair_and_real_column(tmp_path):
    scale, columns = wrdata.read(write(tmp_path, GOOD), "frequency", ["V(A)", "v(b)"])
    assert list(scale) == [1.0e9, 2.0e9]
    assert np.iscomplexobj(columns["v(a)"])
    assert list(columns["v(a)"]) == [0.5 - 0.25j, 0.25 + 0.75j]
    assert not np.iscomplexobj(columns["v(b)"])
    assert list(columns["v(b)"]) == [2.0, 3.0]


@pytest.mark.parametrize("text, fragment", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (" time v(a)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    ("\n time v(a)\n 0.0 1.0\n", "no header"),
    (" time v(a)\n 0.0 1.0\n 1.0\n", "line 3 has 1 fields"),
    (" time v(a)\n 0.0 1.0\n 1.0 2.0 3.0\n", "line 3 has 3 fields"),
    (" time v(a)\n 0.0 1.0\n 1.0 2,0\n", "cannot parse '2,0'"),
    (" time v(a)\n 0.0 1.0\n 1.0 nan\n", "line 3: non-finite"),
    (" time v(a)\n 0.0 1.0\n 1.0 -inf\n", "non-finite"),
    (" time v(a)\n 0.0 1.0\n\n 1.0 2.0\n", "line 3 has 0 fields"),
    (" frequency v(a)\n 0.0 1.0\n", "scale is 'frequency'"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1 1 2 2\n", "'time' differs from the scale"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n 1 1 2 3\n", "more than once"),
    (" time v(a) v(a) v(a)\n 0 1 2 3\n 1 1 2 3\n", "more than twice"),
    (" time v(a)\n 0.0 1.0\n 0.0 2.0\n", "not strictly increasing"),
    (" time v(a)\n 1.0 1.0\n 0.0 2.0\n", "not strictly increasing"),
])
def test_faults(tmp_path, text, fragment):
    with pytest.raises(InputError, match="(?i)" + fragment.replace("(", r"\(")):
        wrdata.read(write(tmp_path, text), "time", ["v(a)"])


def test_repeated_scale_is_dropped(tmp_path):
    # as written by 'wrdata all', and without wr_singlescale
    text = (" frequency frequency frequency out out v(b) frequency\n"
            " 1e9 1e9 0 0.5 -0.25 2 1e9\n 2e9 2e9 0 0.25 0.75 3 2e9\n")
    scale, columns = wrdata.read(write(tmp_path, text), "frequency")
    assert list(scale) == [1e9, 2e9]
    assert sorted(columns) == ["out", "v(b)"]
    assert list(columns["out"]) == [0.5 - 0.25j, 0.25 + 0.75j]


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        wrdata.read(tmp_path / "absent.txt", "time")


def test_missing_column(tmp_path):
    with pytest.raises(InputError, match=r"no column 'v\(c\)'"):
        wrdata.read(write(tmp_path, GOOD), "frequency", ["v(a)", "v(c)"])


def test_kind_checks(tmp_path):
    _, columns = wrdata.read(write(tmp_path, GOOD), "frequency")
    with pytest.raises(InputError, match="is complex"):
        wrdata.require_real("f", "v(a)", columns["v(a)"])
    with pytest.raises(InputError, match="is real"):
        wrdata.require_complex("f", "v(b)", columns["v(b)"])


def test_uniform_step():
    time = np.arange(1001) * 5e-12
    assert wrdata.uniform_step("f", time) == pytest.approx(5e-12, rel=1e-12)
    bent = time.copy()
    bent[500] += 1e-5 * 5e-12
    with pytest.raises(InputError, match="not uniform"):
        wrdata.uniform_step("f", bent)
    with pytest.raises(InputError, match="need at least 2"):
        wrdata.uniform_step("f", time[:1])


def test_eight_digit_times_are_not_uniform():
    # wrdata's default precision on a step that is not a round number
    time = np.array([float(f"{value:.8e}") for value in np.arange(20001) * (1e-9 / 48)])
    assert wrdata.uniform_step("f", np.arange(20001) * (1e-9 / 48)) > 0
    with pytest.raises(InputError, match="not uniform"):
        wrdata.uniform_step("f", time)


def test_whole_samples():
    assert wrdata.whole_samples("f", 25e-9, 25e-12, "window") == 1000
    with pytest.raises(InputError, match="not a whole number"):
        wrdata.whole_samples("f", 25e-9, 30e-12, "window")


def test_figure_rejects_non_finite(capsys):
    wrdata.figure("x_db", -3.25)
    assert capsys.readouterr().out == "x_db = -3.25\n"
    with pytest.raises(InputError):
        wrdata.figure("x_db", float("nan"))
