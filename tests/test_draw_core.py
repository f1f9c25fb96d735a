import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_core_sheet_matches_its_script(tmp_path):
    drawn = tmp_path / "dewpa_core.sch"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "draw_core.py"), str(drawn)], check=True)
    assert drawn.read_text() == (ROOT / "xschem" / "dewpa_core.sch").read_text(), \
        "xschem/dewpa_core.sch differs from what scripts/draw_core.py draws; rerun the script"
