"""Where the IHP SG13G2 kit and the tools are, and loading the kit's PCell library."""
import os
import shutil
import sys
from pathlib import Path


class InputError(Exception):
    """Bad input: reported as one line, exit status 2."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "klayout").is_dir():
        raise InputError(f"kit not found: {root} (set PDK_ROOT to the folder that holds ihp-sg13g2)")
    return root


def kit_python() -> str:
    """The Python with the klayout module that the kit's run_drc.py / run_lvs.py need."""
    exe = os.environ.get("PYTHON_EXE") or sys.executable
    return exe


def drc_script() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"


def lvs_script() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"


def klayout_exe() -> str:
    exe = shutil.which("klayout")
    if not exe:
        raise InputError("klayout not found on PATH")
    return exe


def check_klayout_version(minimum=(0, 30)):
    import klayout
    ver = tuple(int(x) for x in klayout.__version__.split(".")[:2])
    if ver < minimum:
        raise InputError(f"KLayout {'.'.join(map(str, ver))} is older than {'.'.join(map(str, minimum))}")
    return ver


_pcells_loaded = False


def load_pcells():
    """Register the kit's SG13_dev PCell library in this Python (klayout module)."""
    global _pcells_loaded
    if _pcells_loaded:
        return
    py = pdk_root() / "libs.tech/klayout/python"
    for p in (py, py / "pycell4klayout-api/source/python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    import pya  # noqa: F401  (the kit's code imports pya)
    # The kit preprocesses its PCell modules into fixed names under the temp
    # folder; give each process its own so parallel builds do not race.
    import tempfile
    saved = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix=f"pcells-{os.getpid()}-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
    _pcells_loaded = True
