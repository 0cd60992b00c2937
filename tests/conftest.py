"""Test setup"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Import the package from this checkout
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
