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


DRAWN = CASES / "noisesplit_drawn_cells.spice"
GENERATORS = ["onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8",
              "onoise.m.xdut.xbuf.x0.msky130_fd_pr__nfet_01v8_lvt",
              "onoise.m.xdut.xbuf.x0.msky130_fd_pr__nfet_01v8_lvt.id",
              "onoise_r.xdut.xbuf.x1.rsky130_fd_pr__res_generic_po",
              "onoise_r.xdut.xbuf.x2.rsky130_fd_pr__res_generic_po",
              "onoise.m.xdut.xbuf.x3.msky130_fd_pr__nfet_01v8_lvt",
              "onoise_r.xdut.xbuf.rw0",
              "onoise.m.xdut.xbuf.x4.msky130_fd_pr__nfet_01v8_lvt",
              "onoise_r.xdut.xbuf.x5.rsky130_fd_pr__res_generic_po",
              "onoise_r.xdut.xbuf.x7.rsky130_fd_pr__res_generic_po"]


def drawn_raw(path, points):
    """An ASCII raw file of GENERATORS with the given densities (in nV/sqrt(Hz)) at each frequency."""
    lines = ["Title: * drawn buffer", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(GENERATORS) + 3}", f"No. Points: {len(points)}",
             "Variables:", "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tvoltage-density",
             "\t2\tonoise_spectrum\tvoltage-density"]
    lines += [f"\t{index + 3}\t{name}\tvoltage-density" for index, name in enumerate(GENERATORS)]
    lines.append("Values:")
    for point, (frequency, values) in enumerate(points):
        total = sum(value ** 2 for name, value in zip(GENERATORS, values) if not name.endswith(".id"))
        lines += [f" {point}\t{frequency:.15e}", "\t1e-09", f"\t{total ** 0.5 * 1e-9:.15e}"]
        lines += [f"\t{value * 1e-9:.15e}" for value in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_drawn_buffer_devices_are_grouped_by_their_nets(tmp_path):
    # x4 is a follower finger with drain and source the other way round, x2 and x5 are the two
    # strips of one bias resistor, and x7 (vbgf to vbg) lies beyond the node that the MIM shares
    # 1 GHz: 4 + 9 + 4 + 1 + 1 + 1 + 4 + 1 + 1 = 26; 2.5 GHz: 1 + 4 + 1 + 0 + 0 + 4 + 0 + 0 + 0 = 10
    raw = drawn_raw(tmp_path / "split.raw", [(1e9, [2, 3, 3, 2, 1, 1, 1, 2, 1, 1]),
                                             (2.5e9, [1, 2, 2, 1, 0, 0, 2, 0, 0, 0])])
    _, shares = noisesplit.split(raw, DRAWN)
    assert shares["M1A, M1B"] == pytest.approx([4 / 26, 1 / 10])
    assert shares["followers"] == pytest.approx([13 / 26, 4 / 10])
    assert shares["follower sinks"] == pytest.approx([4 / 26, 1 / 10])
    assert shares["follower bias"] == pytest.approx([2 / 26, 0])
    assert shares["buffer wiring"] == pytest.approx([1 / 26, 4 / 10])
    assert shares["bias and the rest"] == pytest.approx([2 / 26, 0])


def test_a_device_from_vss_is_no_follower(tmp_path):
    raw = drawn_raw(tmp_path / "split.raw", [(1e9, [2, 3, 3, 2, 1, 1, 1, 2, 1, 1])])
    cells = tmp_path / "cells.spice"
    text = DRAWN.read_text()
    cells.write_text(text.replace("X0 vdd__label1xt0 a_10_20# outp__label2xt0 outp",
                                  "X0 vss a_10_20# outp__label2xt0 outp"))
    _, shares = noisesplit.split(raw, cells)
    assert shares["followers"] == pytest.approx([4 / 26])
    assert shares["follower bias"] == pytest.approx([2 / 26])


def test_buffer_device_missing_from_the_netlist_fails(tmp_path):
    raw = drawn_raw(tmp_path / "split.raw", [(1e9, [2, 3, 3, 2, 1, 1, 1, 2, 1, 1])])
    cells = tmp_path / "cells.spice"
    cells.write_text(DRAWN.read_text().replace("X2 vbgf", "X9 vbgf"))
    with pytest.raises(InputError, match="xbuf.x2 is not in the buffer"):
        noisesplit.split(raw, cells)
