import os
import shutil
import subprocess

import pytest

from mesoring import kit


def run_make(root, tmp_path, **environ):
    shutil.copy(root / "Makefile", tmp_path / "Makefile")
    env = {key: value for key, value in os.environ.items() if key not in ("PDK", "PDK_ROOT", "MAKEFLAGS")}
    env.update(environ)
    arguments = [f"PDK={env.pop('PDK')}"] if "PDK" in env else []
    run = subprocess.run(["make", "-C", str(tmp_path), *arguments], env=env, capture_output=True, text=True)
    written = sorted(path.name for path in tmp_path.iterdir() if path.name != "Makefile")
    return run, written


def test_wrong_kit_stops_before_writing(root, tmp_path):
    run, written = run_make(root, tmp_path, PDK="nokit", PDK_ROOT=os.environ["PDK_ROOT"])
    assert run.returncode != 0
    assert "PDK=nokit is not supported" in run.stderr
    assert written == []


def test_unset_kit_stops(root, tmp_path):
    run, written = run_make(root, tmp_path, PDK_ROOT=os.environ["PDK_ROOT"])
    assert run.returncode != 0
    assert "is not supported" in run.stderr
    assert written == []


def test_missing_pdk_root_stops(root, tmp_path):
    run, written = run_make(root, tmp_path, PDK="ihp-sg13g2")
    assert run.returncode != 0
    assert "PDK_ROOT is not set" in run.stderr
    assert written == []


def test_missing_kit_folder_stops(root, tmp_path):
    run, written = run_make(root, tmp_path, PDK="ihp-sg13g2", PDK_ROOT=str(tmp_path / "nowhere"))
    assert run.returncode != 0
    assert "does not exist" in run.stderr
    assert written == []


@pytest.mark.parametrize("environ,message", [
    ({"PDK": "nokit", "PDK_ROOT": "/"}, "PDK=nokit is not supported"),
    ({"PDK": "ihp-sg13g2"}, "PDK_ROOT is not set"),
    ({"PDK": "ihp-sg13g2", "PDK_ROOT": "nowhere"}, "does not exist"),
])
def test_python_guard(environ, message):
    with pytest.raises(SystemExit, match=message):
        kit.check_environment(environ)


def test_python_guard_accepts_the_kit():
    assert kit.check_environment({"PDK": "ihp-sg13g2", "PDK_ROOT": os.environ["PDK_ROOT"]}).name == "ihp-sg13g2"
