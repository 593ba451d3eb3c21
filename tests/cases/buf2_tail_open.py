"""cml_buf_2 with the only contact of the tail node removed (the recipe of
buf_tail_open.py on the 1 mA buffer): Q3's collector floats, the kit LVS
must report a mismatch."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("buf_tail_open", Path(__file__).with_name("buf_tail_open.py"))
_base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_base)
_damage = _base.damage

CELL = "cml_buf_2"
KIT_EXPECT = {"lvs": "mismatch"}


def damage(layout, cell):
    _damage(layout, cell)
