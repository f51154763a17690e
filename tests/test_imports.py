# ----------------------------------------------------------------------
# test_imports.py   Benches and tests import the tree they run in
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

import brasc

ROOT    = pathlib.Path(__file__).resolve().parents[1]
SCRIPTS = sorted(path.relative_to(ROOT) for path in (ROOT / "benches").glob("*.py"))

# Without arguments gmid_sweep.py rewrites the committed tables in a run of
# most of a minute, so it is asked for its help text instead.
ARGUMENTS = {pathlib.Path("benches/gmid_sweep.py"): ["--help"]}


@pytest.fixture
def decoy(tmp_path):
    """A package named brasc that fails on import, first on PYTHONPATH."""
    package = tmp_path / "brasc"
    package.mkdir()
    (package / "__init__.py").write_text("raise ImportError('decoy brasc imported')\n")
    return dict(os.environ, PYTHONPATH=str(tmp_path))


def test_the_suite_imports_this_tree():
    assert pathlib.Path(brasc.__file__).resolve().parent == ROOT / "brasc"


def test_module_commands_import_this_tree(decoy):
    # the decoy wins where nothing puts a tree ahead of it
    result = subprocess.run([sys.executable, "-c", "import brasc"],
                            cwd="/", env=decoy, capture_output=True, text=True, timeout=60)
    assert "decoy" in result.stderr
    result = subprocess.run([sys.executable, "-m", "brasc.rings", "--help"],
                            cwd=ROOT, env=decoy, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("script", SCRIPTS, ids=str)
def test_bench_scripts_run_by_path_import_this_tree(decoy, script):
    environment = {key: value for key, value in decoy.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(script), *ARGUMENTS.get(script, [])], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert "decoy" not in result.stderr
    assert "Traceback" not in result.stderr
