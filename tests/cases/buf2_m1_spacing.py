"""cml_buf_2 with a Metal1 patch 0.12 um above its Z_N pin (the recipe of
buf_m1_spacing.py on the 1 mA buffer): the kit DRC must flag M1.b."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("buf_m1_spacing", Path(__file__).with_name("buf_m1_spacing.py"))
_base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_base)
_damage = _base.damage

CELL = "cml_buf_2"
KIT_EXPECT = {"drc": ["M1.b"]}


def damage(layout, cell):
    _damage(layout, cell)
