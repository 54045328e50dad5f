import pytest

from support import CASES, assert_fails, figures, plain_lines, run

NMOS = "@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8"
PMOS = "@m.xdut.xload.xm3.msky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("name, least, device", [
    ("headroom_two.txt", 0.08, PMOS),
    ("headroom_two_swapped.txt", 0.05, NMOS),
])
def test_two_devices_both_orders(name, least, device):
    result = run("headroom", CASES / name)
    assert figures(result)["headroom_min_v"] == pytest.approx(least, abs=1e-6)
    assert plain_lines(result) == [f"worst device: {device} (of 2)"]


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("headroom_garbled.txt", "line 6: cannot parse '---'"),
    ("headroom_no_vdsat.txt", f"{PMOS}[vds] has no [vdsat]"),
    ("headroom_no_devices.txt", "no [vds]/[vdsat] columns"),
])
def test_bad_inputs(name, fragment):
    assert_fails(run("headroom", CASES / name), fragment)


def test_vdsat_without_vds(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text(f" time {NMOS}[vdsat]\n 0.0 0.2\n 1e-9 0.2\n")
    assert_fails(run("headroom", path), f"{NMOS}[vdsat] has no [vds]")


def test_non_uniform_time(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text(f" time {NMOS}[vds] {NMOS}[vdsat]\n 0 0.5 0.2\n 1e-9 0.5 0.2\n"
                    " 3e-9 0.5 0.2\n")
    assert_fails(run("headroom", path), "not uniform")
