"""pair-audit: KLayout decks and a SiGe CML cell library for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
DECKS_DIR = ROOT / "decks"
BUILD_DIR = ROOT / "build"
