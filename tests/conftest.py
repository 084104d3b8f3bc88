"""pytest set-up: the tests import nicecap from this checkout (architecture section 8)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
