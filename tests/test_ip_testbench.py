import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from support import CASES, ROOT, corners_library

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """A run folder with the IP netlist on xschem's core, as a testbench outside the project sees it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice").exists(), \
        f"no SKY130 model library under {PDK_ROOT}"
    xschem = ROOT / "build" / "xschem"
    cells = [xschem / f"{name}.spice" for name in ("core", "buffer", "esd_pad")]
    for path in cells:
        assert path.exists(), f"{path} is missing: run 'make netlists'"
    folder = tmp_path_factory.mktemp("ip")
    subprocess.run([sys.executable, "ip/netlist.py", "netlist/tabrix.spice", *map(str, cells),
                    "--schematics", str(xschem), "--view", "schematic",
                    "--output", str(folder / "tabrix_ip.spice")], cwd=ROOT, check=True, timeout=60)
    corners_library(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    return folder


def printed(folder, deck):
    """{name: value} of what the deck prints, run with plain ngspice in the folder."""
    shutil.copy(deck, folder)
    done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True,
                          text=True, timeout=120, env={**os.environ, "PDK_ROOT": str(PDK_ROOT)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower() + done.stderr.lower(), done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if match:
            assert match.group(1) not in values, f"{match.group(1)} printed twice"
            values[match.group(1)] = float(match.group(2))
    return values


def test_testbench_with_clashing_names_gets_the_gain_of_the_example(folder):
    reference = printed(folder, ROOT / "ip" / "example.sp")["gain_db"]
    assert 12 <= reference <= 25

    # Had the testbench's rdc=0.3 and winding=3 reached the coils, the gain would be 1.2 dB lower.
    clash = printed(folder, CASES / "ip_clash.sp")
    assert clash["gain_db"] == pytest.approx(reference, abs=0.01)
    assert clash["v(half)"] == pytest.approx(0.5, rel=1e-6)
    assert clash["v(quarter)"] == pytest.approx(0.25, rel=1e-6)


def test_two_instances_take_their_own_rdc(folder):
    # The input sits at the M1 current times the primary's dc resistance, and M1 draws about 6 %
    # more at 0.3x, so the ratio lands a little above 0.3.
    values = printed(folder, CASES / "ip_two_rdc.sp")
    assert 0.05 < values["v(rfp1)"] < 0.15
    assert 0.30 < values["v(rfpl)"] / values["v(rfp1)"] < 0.34
