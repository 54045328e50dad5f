import pytest

from support import CASES

import noisesplit  # noqa: E402
from wrdata import InputError  # noqa: E402

RAW = CASES / "noisesplit.raw"
CELLS = CASES / "noisesplit_cells.spice"


def test_known_shares_at_each_frequency():
    # 1 GHz: 16 + 4 + 4 + 1 = 25 (x 1e-18 V^2/Hz); 2.5 GHz: 1 + 4 + 4 = 9
    frequencies, shares = noisesplit.split(RAW, CELLS)
    assert frequencies == [1e9, 2.5e9]
    assert shares["M1A, M1B"] == pytest.approx([16 / 25, 1 / 9])
    assert shares["source wiring"] == pytest.approx([4 / 25, 4 / 9])
    assert shares["primary loss"] == pytest.approx([4 / 25, 4 / 9])
    assert shares["followers"] == pytest.approx([1 / 25, 0])
    assert shares["bias and the rest"] == pytest.approx([0, 0])
    assert sum(values[0] for values in shares.values()) == pytest.approx(1)


def test_generators_that_do_not_add_up_fail(tmp_path):
    raw = tmp_path / "split.raw"
    raw.write_text(RAW.read_text().replace("\t5.0e-09\n", "\t6.0e-09\n", 1))
    with pytest.raises(InputError, match="add to"):
        noisesplit.split(raw, CELLS)


def test_device_missing_from_the_netlist_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("Rw0 ", "Rw9 "))
    with pytest.raises(InputError, match="rw0 is not in the core"):
        noisesplit.split(RAW, cells)


@pytest.mark.parametrize("old, new", [("\t2.0e-09\n", "\tnoise\n"), ("No. Points: 2", "No. Points: 3")])
def test_garbled_raw_fails(tmp_path, old, new):
    raw = tmp_path / "split.raw"
    raw.write_text(RAW.read_text().replace(old, new, 1))
    with pytest.raises(InputError):
        noisesplit.split(raw, CELLS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        noisesplit.split(tmp_path / "absent.raw", CELLS)
    with pytest.raises(InputError, match="cannot read"):
        noisesplit.split(RAW, tmp_path / "absent.spice")
