# ----------------------------------------------------------------------------
# test_library_use.py  The installed package and the README example
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv" / "bin" / "python"
KITS   = ("sky130", "sg13g2")
SNM    = ROOT / "tests" / "cases" / "sram" / "snm_tt"
MARK   = "post of the copy:"


def run(python, arguments, folder, **env):
    """python with arguments in folder, with PYTHONPATH cleared so that only the installed package is found."""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"} | env
    return subprocess.run([str(python), *arguments], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)


def outside(folder):
    return ROOT not in folder.resolve().parents


def fault_copy(tmp_path, venv):
    """The package copied under tmp_path with post.py printing its own path first, and .venv linked or copied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "goplin", copy / "goplin", ignore=shutil.ignore_patterns("__pycache__"))
    post = copy / "goplin" / "analysis" / "post.py"
    text = post.read_text()
    anchor = "def main(argv=None):\n"
    assert text.count(anchor) == 1, "post.py no longer holds the line that the patch follows"
    post.write_text(text.replace(anchor, anchor + f'    print(f"{MARK} {{__file__}}")\n'))
    if venv == "link":
        (copy / ".venv").symlink_to(ROOT / ".venv")
    else:
        shutil.copytree(ROOT / ".venv", copy / ".venv", symlinks=True)
    return copy


# ----------------------------------------------------------------------------
# Installed package
# ----------------------------------------------------------------------------

def test_package_imports_outside_the_project_root(tmp_path):
    assert outside(tmp_path)
    done = run(PYTHON, ["-c", "import goplin; print(goplin.__file__)"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert pathlib.Path(done.stdout.strip()).resolve() == ROOT / "goplin" / "__init__.py"


@pytest.mark.parametrize("venv", ["link", "copy"])
def test_fault_copy_runs_its_own_module(tmp_path, venv):
    copy = fault_copy(tmp_path, venv)
    planted = run(copy / ".venv" / "bin" / "python", ["-m", "goplin.analysis.post", "snm"], copy,
                  SIGNOFF_DIR=str(SNM))
    project = run(PYTHON, ["-m", "goplin.analysis.post", "snm"], ROOT, SIGNOFF_DIR=str(SNM))
    assert planted.returncode == 0, planted.stderr
    assert project.returncode == 0, project.stderr

    first, *figures = planted.stdout.splitlines()
    assert first.startswith(MARK), planted.stdout
    ran = pathlib.Path(first.removeprefix(MARK).strip()).resolve()
    assert ran == (copy / "goplin" / "analysis" / "post.py").resolve()
    assert figures == project.stdout.splitlines()
    assert MARK not in project.stdout


def test_module_missing_from_a_fault_copy_is_not_taken_from_the_project(tmp_path):
    copy = fault_copy(tmp_path, "link")
    (copy / "goplin" / "bridge.py").unlink()
    done = run(copy / ".venv" / "bin" / "python", ["-m", "goplin.build", "--help"], copy)
    assert done.returncode != 0
    assert "No module named 'goplin.bridge'" in done.stderr


# ----------------------------------------------------------------------------
# README example
# ----------------------------------------------------------------------------

def readme_example():
    blocks = re.findall(r"^```python\n(.*?)^```$", (ROOT / "README.md").read_text(), re.MULTILINE | re.DOTALL)
    assert len(blocks) == 1, f"README.md holds {len(blocks)} Python blocks, not one"
    return blocks[0]


def test_readme_example_writes_the_pair_on_both_kits(tmp_path):
    assert outside(tmp_path)
    (tmp_path / "example.py").write_text(readme_example())
    done = run(PYTHON, ["example.py"], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert [line.split()[0] for line in done.stdout.splitlines()] == list(KITS)

    for kit_name in KITS:
        layout = db.Layout()
        layout.read(str(tmp_path / kit_name / "diff_pair.gds"))
        assert [cell.name for cell in layout.top_cells()] == ["diff_pair"]
        top = layout.top_cell()
        assert not top.dbbox().empty()
        assert top.child_cells() > 0
