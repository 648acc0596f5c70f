import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch: Path) -> list[str]:
    return [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]


def test_every_planted_fault_is_in_the_signoff_configuration():
    with open(ROOT / "signoff" / "col_disc.toml", "rb") as handle:
        named = sorted(entry["patch"] for entry in tomllib.load(handle)["fault"])
    assert named == [str(patch.relative_to(ROOT)) for patch in PATCHES]
    assert [patch.name for patch in PATCHES] == ["az_switch_open.patch", "rails_to_edges.patch",
                                                 "well_short_of_edge.patch"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_patch_says_what_it_is(patch):
    assert patch.read_text().startswith("deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_patch_applies_to_a_copy(tmp_path, patch):
    # signoff plants the fault in a copy of the project, so it must still apply to the files as they are
    files = touched(patch)
    assert files
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in files:
        assert (tmp_path / name).read_text() != (ROOT / name).read_text()


def test_patch_that_no_longer_applies_fails(tmp_path):
    patch = PATCHES[0]
    for name in touched(patch):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("nothing of the original\n")
    result = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "--dry-run", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
