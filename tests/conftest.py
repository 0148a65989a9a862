import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in ("benches", "layout", "model"):
    sys.path.insert(0, str(ROOT / folder))
