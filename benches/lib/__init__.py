"""Measurement code that the benches share. The benches run as scripts and import these modules by name, so
importing this package puts its folder on the import path."""
import sys
from pathlib import Path

HERE = str(Path(__file__).resolve().parent)
if HERE not in sys.path:
    sys.path.insert(0, HERE)
