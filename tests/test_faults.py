"""The planted faults' patches (tests/faults/) still apply to the sources: a patch whose context a
design change moved fails here, before signoff's faults check meets it."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_patches():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug_and_applies(tmp_path, patch):
    text = patch.read_text()
    head = text.split("\n---", 1)[0].lower()
    assert "deliberate test bug" in head
    files = re.findall(r"(?m)^\+\+\+ b/(\S+)", text)
    assert files, "no file in the patch"
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_moved_context_fails(tmp_path):
    """The check itself: a patch against text that is not there does not apply."""
    (tmp_path / "f.txt").write_text("one\ntwo\nthree\n")
    bad = tmp_path / "bad.patch"
    bad.write_text("--- a/f.txt\n+++ b/f.txt\n@@ -1,3 +1,3 @@\n one\n-TWO\n+2\n three\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(bad)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
