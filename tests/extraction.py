import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def signoff_extract(folder, logs, cells):
    """Netlists of signoff extract into folder, for (configuration, cell) pairs; a failure fails the test."""
    layout = ROOT / "build" / "gds" / "inv_x1.gds"
    if not layout.is_file():
        pytest.fail(f"{layout} is missing; run make PDK=ihp-sg13g2 cells first")
    for config, name in cells:
        done = subprocess.run(["signoff", "extract", config, name, "--to", str(folder), "--out", str(logs / name)],
                              cwd=ROOT, capture_output=True, text=True, timeout=300)
        if done.returncode != 0 or not (folder / f"{name}.spice").is_file():
            pytest.fail(f"signoff extract of {name} failed:\n{done.stdout}{done.stderr}")
    return folder
