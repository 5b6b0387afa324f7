"""Test set-up"""

import sys
from pathlib import Path

# Import the benches as the bench scripts do
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
