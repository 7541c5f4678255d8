"""Each planted fault applies to a copy of the generators and the faulted build completes."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CELLS = {"glowswing/cells/buf.py": ("buf", "cml_buf_1"), "glowswing/cells/bias.py": ("bias", "cml_bias_1"),
         "glowswing/primitives.py": ("buf", "cml_buf_1"), "glowswing/template.py": ("buf", "cml_buf_1")}


def patched_cells(patch: Path) -> list[tuple[str, str]]:
    files = [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    return [CELLS[name] for name in files]


def test_there_are_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_faulted_build_completes(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "glowswing", copy / "glowswing", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    cells = patched_cells(patch)
    assert cells
    script = "".join(
        f"from glowswing.cells.{module} import {cell}\n{cell}().write_gds({str(tmp_path / f'{cell}.gds')!r})\n"
        for module, cell in cells)
    env = dict(os.environ, PYTHONPATH=str(copy), PDK="ihp-sg13g2")
    built = subprocess.run([sys.executable, "-c", script], cwd=copy, env=env, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr[-2000:]
    for _, cell in cells:
        assert (tmp_path / f"{cell}.gds").stat().st_size > 0


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_garbled_patch_does_not_apply(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "glowswing", copy / "glowswing", ignore=shutil.ignore_patterns("__pycache__"))
    garbled = tmp_path / "garbled.patch"
    lines = patch.read_text().replace("@@ -", "@@ -9", 1).replace("     ", "\t", 3).splitlines(keepends=True)
    # removed lines are damaged too, as a patch without indented context has no run of spaces
    hunk = next(index for index, line in enumerate(lines) if line.startswith("@@"))
    lines[hunk:] = [f"-{line[1:].rstrip()} garbled\n" if line.startswith("-") else line for line in lines[hunk:]]
    garbled.write_text("".join(lines))
    applied = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(garbled)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode != 0
