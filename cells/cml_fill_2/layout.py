"""cml_fill_2: double-height fill cell, 2 sites (0.48 um each) x 7.56 um.
Drawn as cells/cml_fill_1/layout.py describes (rails, edge p-taps, boundary)."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("cml_fill_1_layout", Path(__file__).parent.parent / "cml_fill_1" / "layout.py")
_fill = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_fill)


def build(layout):
    return _fill.draw_fill(layout, "cml_fill_2", 2)
