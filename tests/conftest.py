"""Test set-up for the measurement code"""

import sys
from pathlib import Path

# import the bench packages as top-level modules
BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))
