# =============================================================================
# test_reduce.py  parallel fingers joined on a small extraction
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import reduce  # noqa: E402

CASES = Path(__file__).parent / "cases"


def reduced_lines():
    lines, before, after = reduce.reduce((CASES / "fingers.spice").read_text().splitlines())
    return lines, before, after


def test_only_true_parallels_join():
    lines, before, after = reduced_lines()
    assert (before, after) == (5, 4)
    joined = [line for line in lines if " m=" in line]
    assert len(joined) == 1 and joined[0].startswith("X0 Y A VSS VSS sg13_lv_nmos")
    assert " m=2 " in joined[0]
    for name in ("X2 ", "X3 ", "X4 ", "X5 ", "C0 "):
        assert sum(line.startswith(name) for line in lines) == 1


def test_areas_summed_per_net():
    lines, _, _ = reduced_lines()
    fields = dict(item.split("=") for item in next(line for line in lines if " m=" in line).split()[6:])
    # drain Y: 0.2p from X0 and 0.4p from X1's source; source VSS: 0.1p and 0.3p
    assert float(fields["ad"]) == pytest.approx(0.3e-12)
    assert float(fields["as"]) == pytest.approx(0.2e-12)
    assert float(fields["pd"]) == pytest.approx(3e-6)
    assert float(fields["ps"]) == pytest.approx(2e-6)


def test_multiplier_already_set_fails(tmp_path):
    source = tmp_path / "m.spice"
    source.write_text("X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u m=2\n")
    assert reduce.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
