# =============================================================================
# test_plot_ramp.py  ramp plot step on a committed record
# =============================================================================

from pathlib import Path

from measure import plot_ramp

CASES = Path(__file__).parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_plots_committed_record(tmp_path):
    png = tmp_path / "ramp.png"
    assert plot_ramp.main([str(CASES / "ramp_codes.txt"), str(png)]) == 0
    assert png.read_bytes()[:8] == PNG_SIGNATURE
    assert png.stat().st_size > 10_000


def test_missing_table_fails(tmp_path):
    assert plot_ramp.main([str(tmp_path / "absent.txt"), str(tmp_path / "ramp.png")]) == 1
    assert not (tmp_path / "ramp.png").exists()


def test_garbled_table_fails(tmp_path):
    assert plot_ramp.main([str(CASES / "garbled_number.txt"), str(tmp_path / "ramp.png")]) == 1


def test_code_out_of_range_fails(tmp_path):
    table = tmp_path / "codes.txt"
    table.write_text("# instant_s vin_v code ideal_code\n1.0e-6 0.1 300 160\n")
    assert plot_ramp.main([str(table), str(tmp_path / "ramp.png")]) == 1
