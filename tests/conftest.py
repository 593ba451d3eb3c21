import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "ihp-sg13g2")
os.environ.setdefault("PYTHON_EXE", sys.executable)


@pytest.fixture(scope="session")
def cell_gds(tmp_path_factory):
    """Build a project cell from source once per session (per worker) and return its GDS path."""
    from pair_audit.cells import build_cell
    out = tmp_path_factory.mktemp("cells")
    cache = {}

    def get(name):
        if name not in cache:
            cache[name] = build_cell(name, out)
        return cache[name]
    return get
