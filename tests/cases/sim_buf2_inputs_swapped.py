"""cml_buf_2's extracted netlist with A_P and A_N crossed inside the cell (the
recipe of sim_inputs_swapped.py): Z_P follows A_N, the bench must report the
decoded bits as different from the model."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("sim_inputs_swapped", Path(__file__).with_name("sim_inputs_swapped.py"))
_base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_base)
_damage = _base.damage

CELL = "cml_buf_2"
EXPECT = "mismatch"


def damage(text, cell):
    return _damage(text, cell)
