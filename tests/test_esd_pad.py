import os
import re
import shutil
import subprocess

import pytest

from support import CASES, ROOT

NETLIST = ROOT / "build" / "extracted" / "esd_pad.spice"


def test_drawn_pad_with_its_diodes_is_188_ff_at_the_input_level(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlists'"
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = (CASES / "esd_pad_cap.cir").read_text().replace("PDK_ROOT", kit).replace("NETLIST", str(NETLIST))
    (tmp_path / "esd_pad_cap.cir").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "esd_pad_cap.cir"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"(?m)^pad_capacitance\s*=\s*(\S+)", done.stdout)
    assert len(found) == 1, done.stdout
    assert float(found[0]) * 1e15 == pytest.approx(188, rel=0.05)
