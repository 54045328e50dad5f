"""Noise split of a noise bench run folder: one point at each band edge, every generator kept."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import noisesplit  # noqa: E402
from wrdata import InputError  # noqa: E402

CONTROL = """.control
noise v(outp,outn) vsp lin 2 1g 2.5g 1
setplot noise1
set filetype=ascii
write split.raw all
.endc"""


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: noise_split.py NOISE_RUN_FOLDER WORK_FOLDER")
    source, work = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        deck = (source / "run.sp").read_text()
        cells = (source / "cells.spice").read_text()
    except OSError as error:
        raise InputError(f"{source}: cannot read the run ({error.strerror})") from None
    if deck.count(".control") != 1 or deck.count(".endc") != 1:
        raise InputError(f"{source}/run.sp: expected one .control block")
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(cells)
    (work / "split.sp").write_text(re.sub(r"\.control.*?\.endc", CONTROL, deck, flags=re.DOTALL))
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "split.sp"], cwd=work, capture_output=True, text=True,
                          timeout=1800)
    (work / "split.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise InputError(f"ngspice failed, see {work / 'split.log'}")
    frequencies, shares = noisesplit.split(work / "split.raw", work / "cells.spice")
    print("| Source | " + " | ".join(f"{frequency / 1e9:g} GHz" for frequency in frequencies) + " |")
    print("|---" * (len(frequencies) + 1) + "|")
    for name in noisesplit.GROUPS:
        print(f"| {name} | " + " | ".join(f"{100 * share:.1f} %" for share in shares[name]) + " |")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"noise_split: {error}")
