import math
import re

import pytest

from support import CASES, run_bench_on


def conversion(tmp_path, gain_p, gain_n):
    standin = tmp_path / "standin.cir"
    standin.write_text((CASES / "cmdm_standin.cir").read_text()
                       .replace(".param gain_p=0.5 gain_n=0.45", f".param gain_p={gain_p} gain_n={gain_n}"))
    done = run_bench_on(standin, "cmdm", tmp_path)
    found = re.findall(r"(?m)^cm_to_dm_db\s*=\s*(\S+)", done.stdout)
    assert len(found) == 1, done.stdout
    return float(found[0])


@pytest.mark.parametrize("gain_p, gain_n", [(0.5, 0.45), (0.45, 0.5)])
def test_unequal_sides_give_their_difference(tmp_path, gain_p, gain_n):
    assert conversion(tmp_path, gain_p, gain_n) == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_opposite_sides_convert_fully(tmp_path):
    assert conversion(tmp_path, 0.5, -0.5) == pytest.approx(0.0, abs=0.01)
