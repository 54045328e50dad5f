import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from support import CASES, ROOT, assert_fails, figures, plain_lines

SCRIPT = ROOT / "benches" / "headroom.py"
KIT = CASES / "headroom_kit.spice"
CELLS = CASES / "headroom_cells.spice"
TOP = ROOT / "netlist" / "tabrix.spice"

spec = importlib.util.spec_from_file_location("headroom_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
import command_bench  # noqa: E402  (on the path that the bench sets)

NFET = "@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"
FINGER = "@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8"
PFET = "@m.xdut.xcore.xload_a.msky130_fd_pr__pfet_01v8"
LVT = "@m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt"


def command(tmp_path, kit=KIT, cells=CELLS, **extra):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(kit), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(folder), **extra)
    environment.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def kit_with(tmp_path, *replacements):
    text = KIT.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "kit.spice"
    path.write_text(text)
    return path


def test_every_mos_whatever_its_name():
    probes = bench.devices(bench.subcircuits([CELLS, TOP]))
    assert sorted(probes) == sorted([
        (NFET, "sky130_fd_pr__nfet_01v8"),
        (FINGER, "sky130_fd_pr__nfet_01v8"),
        (PFET, "sky130_fd_pr__pfet_01v8"),
        (LVT, "sky130_fd_pr__nfet_01v8_lvt"),
    ])


def test_dummies_with_drain_and_source_on_one_net_are_left_out(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt esd_pad pad vdd vss\n"
                     "X0 pad pad pad vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18\n"
                     "X1 pad__label1xt0 pad__label1xt1 pad__label1xt2 vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18\n"
                     "X2 vdd pad__label1xt3 pad__label1xt4 vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18\n"
                     "X3 pad__label1xt5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5\n"
                     ".ends esd_pad\n")
    probes = [probe for probe, _ in bench.devices(bench.subcircuits([cells, TOP]))]
    assert probes == [f"@m.xdut.{pad}.{name}" for pad in ("xpadp", "xpadn")
                      for name in ("x2.msky130_fd_pr__nfet_01v8", "x3.msky130_fd_pr__pfet_01v8")]


def test_low_gain_switches_are_left_out(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt esd_pad pad vdd vss\n"
                     "X0 pad swg vdd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
                     "X1 pad__label1xt0 swg__label2xt1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
                     "X2 vdd swgx vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18\n"
                     ".ends esd_pad\n")
    probes = [probe for probe, _ in bench.devices(bench.subcircuits([cells, TOP]))]
    assert probes == [f"@m.xdut.{pad}.x2.msky130_fd_pr__nfet_01v8" for pad in ("xpadp", "xpadn")]


def test_mos_with_three_nodes_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt esd_pad pad vdd vss\nX0 pad vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                     ".ends esd_pad\n")
    with pytest.raises(command_bench.InputError, match="3 nodes, not 4"):
        bench.devices(bench.subcircuits([cells, TOP]))


def test_a_cell_placed_twice_is_probed_twice(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt esd_pad pad vdd vss\n"
                     "XCLAMP pad vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5\n"
                     ".ends esd_pad\n")
    probes = [probe for probe, _ in bench.devices(bench.subcircuits([cells, TOP]))]
    assert probes == [f"@m.xdut.{pad}.xclamp.msky130_fd_pr__nfet_g5v0d10v5"
                      for pad in ("xpadp", "xpadn")]


def test_top_parameters_can_be_set(monkeypatch):
    assert command_bench.top_parameters(TOP) == ["winding", "rdc"]
    monkeypatch.setenv("SIGNOFF_RDC", "0.3")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert command_bench.top_values(TOP) == [("rdc", "0.3")]
    assert command_bench.top_values(TOP, {"winding": "2"}) == [("rdc", "0.3"), ("winding", "2")]
    deck = bench.deck(KIT, CELLS, [(NFET, "sky130_fd_pr__nfet_01v8")], [("rdc", "0.3")])
    assert "\n.param rdc=0.3\n" in deck
    assert f"save {NFET}[vds] {NFET}[vdsat]\n" in deck


@pytest.mark.parametrize("given, fragment", [
    ({"lp": "19n"}, "no '.param lp=' line to set"),
    ({"rdc": "low"}, "rdc 'low' is not a number"),
])
def test_top_values_refuse(given, fragment):
    with pytest.raises(command_bench.InputError, match=fragment):
        command_bench.top_values(TOP, given)


@pytest.mark.parametrize("text, fragment", [
    ("X5 a\n", "line 2: cannot parse instance"),
    ("M1 d g s b nmos w=1 l=1\n", "line 2: bare MOS card"),
    (".subckt inner a\n.ends inner\n", "line 2: nested .subckt"),
])
def test_unreadable_cards(tmp_path, text, fragment):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss\n" + text + ".ends core\n")
    with pytest.raises(bench.InputError, match=fragment):
        bench.devices(bench.subcircuits([cells, TOP]))


@pytest.mark.parametrize("lvt, pfet, least, device", [
    ("vto=0.3", "vto=-0.8", 0.3, LVT),
    ("vto=0.6", "vto=-0.4", 0.4, PFET),
])
def test_margin_is_the_threshold_both_orders(tmp_path, lvt, pfet, least, device):
    kit = kit_with(tmp_path, ("nlvt nmos level=1 vto=0.3", f"nlvt nmos level=1 {lvt}"),
                   ("plevel1 pmos level=1 vto=-0.8", f"plevel1 pmos level=1 {pfet}"))
    result = command(tmp_path, kit=kit)
    assert figures(result)["headroom_min_v"] == pytest.approx(least, abs=1e-6)
    assert plain_lines(result) == [f"worst device: {device} (of 4)"]


def test_coil_resistance_reaches_the_deck(tmp_path):
    figures(command(tmp_path, SIGNOFF_RDC="0.3"))
    assert "\n.param rdc=0.3\n" in (tmp_path / "run" / "headroom.sp").read_text()


def test_no_devices_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po")
                     .replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_generic_po"))
    assert_fails(command(tmp_path, cells=cells), "no nfet or pfet instance")


def test_missing_netlist_fails(tmp_path):
    assert_fails(command(tmp_path, cells=tmp_path / "absent.spice"), "cannot read")


def test_device_without_values_fails(tmp_path):
    kit = kit_with(tmp_path, ("msky130_fd_pr__pfet_01v8 d g s b", "mfinger d g s b"))
    assert_fails(command(tmp_path, kit=kit), "xload_a.msky130_fd_pr__pfet_01v8")


def test_simulation_error_fails(tmp_path):
    kit = kit_with(tmp_path, (".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1\n"
                              "msky130_fd_pr__pfet_01v8 d g s b plevel1 w={w*1e-6} l={l*1e-6}\n"
                              ".ends sky130_fd_pr__pfet_01v8\n", ""))
    assert_fails(command(tmp_path, kit=kit), "unknown subckt")


def test_record_missing_a_device_fails(tmp_path):
    record = tmp_path / "headroom.txt"
    record.write_text(f" time {NFET}[vds] {NFET}[vdsat] {PFET}[vds]\n 0 0.5 0.2 0.6\n")
    probes = [(NFET, "sky130_fd_pr__nfet_01v8"), (PFET, "sky130_fd_pr__pfet_01v8")]
    with pytest.raises(bench.InputError, match=r"no values for .*xload_a.*\[vdsat\]"):
        bench.check_columns(record, probes)
