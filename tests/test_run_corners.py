"""Corner record: the row lines and the kept cross-corner section."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_corners  # noqa: E402

PRINTED = """stability tt: fc_int_a1=4.8943e+05, pm_int_a1=87.122
row stability, met on the schematic: 71.8957 deg (at least 60) at tt; 3 values from 71.896 to 82.669
row gain, missed on the schematic: -3.48 dB (-1 to 1) at ff_hot
Not a sign-off.
"""


def test_row_lines_keep_every_verdict_in_order():
    rows = run_corners.row_lines(PRINTED)
    assert [name for name, _ in rows] == ["stability", "gain"]
    assert rows[1][1].startswith("missed")


def test_row_lines_of_a_run_that_printed_none():
    assert run_corners.row_lines("ngspice error\nrow\n") == []


def test_kept_section_survives_a_rewrite(tmp_path):
    out = tmp_path / "corners.md"
    out.write_text("# Corner runs\n\nold\n\n## Cross corners\n\nkept text\n\n## Later\n\nmore\n")
    assert run_corners.kept_section(str(out)) == "## Cross corners\n\nkept text\n\n"
    run_corners.record(str(out), "Corner runs", [(["signoff", "sim", "c", "gain"], 0, PRINTED)])
    text = out.read_text()
    assert "kept text" in text and "old" not in text
    assert "| gain | 0 | stability | met on the schematic" in text


def test_kept_section_of_a_missing_file(tmp_path):
    assert run_corners.kept_section(str(tmp_path / "absent.md")) == ""
