import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import md_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_rows_in_order():
    text = md_table.list_table((CASES / "table_good.md").read_text(), "ff_70C_1v62")
    lines = text.split("\n")
    assert lines[0] == ".. list-table:: ff_70C_1v62"
    assert lines.count("   * - Row") == 1
    first = lines.index("   * - Upper -3 dB corner at 10 pA (extracted)")
    second = lines.index("   * - Test buffer phase margin")
    assert first < second
    assert lines[first + 2] == "     - 1213.7"
    assert lines[second + 2] == "     - 78.9"


def test_short_row_fails():
    with pytest.raises(ValueError):
        md_table.list_table((CASES / "table_short_row.md").read_text(), "x")


def test_missing_file_fails(tmp_path):
    assert md_table.main([str(tmp_path / "absent.md")]) == 1


def test_empty_table_fails():
    with pytest.raises(ValueError):
        md_table.list_table("| Row |\n|---|\n", "x")
