# ----------------------------------------------------------------------------
# conftest.py   Test paths for the project root and the model helpers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
