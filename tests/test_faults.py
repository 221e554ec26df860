# ----------------------------------------------------------------------------
# test_faults.py  Planted-fault patches still apply
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import tomllib

import pytest

CONFIGS = ["signoff/tab_neuron_sky130.toml", "signoff/tab_neuron_sg13g2.toml", "signoff/weight_sram_sky130.toml",
           "signoff/weight_sram_sg13g2.toml", "signoff/tab_row_sky130.toml"]
PATCHES = sorted(path.name for path in (pathlib.Path(__file__).parent / "faults").glob("*.patch"))


def faults(root):
    for config in CONFIGS:
        with open(root / config, "rb") as handle:
            for fault in tomllib.load(handle).get("fault", []):
                yield config, fault


def test_every_patch_is_named_in_a_configuration(root):
    named = {fault["patch"] for _, fault in faults(root) if "patch" in fault}
    on_disk = {f"tests/faults/{path.name}" for path in (root / "tests" / "faults").glob("*.patch")}
    assert named == on_disk


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_what_it_is_and_applies(root, patch):
    path = root / "tests" / "faults" / patch
    head = path.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line for line in head)
    if shutil.which("patch") is None:
        pytest.fail("the patch command is missing")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
