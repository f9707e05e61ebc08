"""Test set-up for the measurement code"""

import sys
from pathlib import Path

# import the benches and the sweeps as top-level modules
ROOT = Path(__file__).resolve().parent.parent
for folder in ("sweeps", "benches"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
