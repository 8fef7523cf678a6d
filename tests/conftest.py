import sys
from pathlib import Path

# the benches import each other by module name, as signoff runs them as scripts
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "lib"))
