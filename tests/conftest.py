import sys
from pathlib import Path

# The tools are scripts in tools/; the tests import them as modules.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
