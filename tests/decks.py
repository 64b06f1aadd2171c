"""Bench deck helpers for tests"""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def patched(tmp_path, original, patch_name):
    """A copy of a project file with a deliberate bug from tests/cases applied."""
    copy = tmp_path / original.relative_to(ROOT)
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(original, copy)
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(CASES / patch_name)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch_name} no longer applies: {result.stdout}{result.stderr}"
    return copy


def assert_plain_deck(bench):
    """A signoff deck: a title line and a .control section, no models and no temperature."""
    text = Path(bench).read_text().split("\n")
    assert text[0].startswith("*")
    assert any(line.strip() == ".control" for line in text)
    assert not any(line.lower().startswith(".lib") for line in text), "signoff supplies the models"
    assert not any(line.lower().startswith(".temp") for line in text), "signoff supplies the temperature"
