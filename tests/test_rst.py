# ============================================================================
# test_rst.py  sections of the generated documents
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rst  # noqa: E402


def test_title_sections_and_tables():
    table = "==  ==\na   b\n==  =="
    lines = rst.section_lines([("Title", None, ["word " * 30]), ("1 Part", "=", [table])], width=40)
    assert lines[:4] == ["=" * 37, "Title", "=" * 37, ""]
    body = lines[4].split("\n")
    assert len(body) > 1 and all(len(line) <= 40 for line in body)
    assert lines[6:9] == ["1 Part", "======", ""]
    assert lines[9] == table
