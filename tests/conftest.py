import sys
from pathlib import Path

# run from anywhere: the repo root holds the stage packages
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
