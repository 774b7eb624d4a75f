"""Skerro: a domino hit-OR and pixel cell library for the IHP SG13G2 open kit."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
BUILD_DIR = ROOT / "build"
