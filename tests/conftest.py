import os
import sys
from pathlib import Path

# The rooms are packages of the project's root, and scripts run as python3 -m ROOM.NAME from anywhere.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
