import os
import subprocess
import sys
from pathlib import Path

import pytest

# The rooms are packages of the project's root, and scripts run as python3 -m ROOM.NAME from anywhere.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))


def has_klayout(python):
    if not python:
        return False
    try:
        result = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, timeout=60)
    except OSError:
        return False
    return result.returncode == 0


@pytest.fixture(scope="session")
def python():
    """An interpreter with klayout.db; none found is a failure, not a skip."""
    for candidate in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", sys.executable):
        if has_klayout(candidate):
            return candidate
    pytest.fail("no Python with the klayout module: set PYTHON_EXE to /opt/eda/bin/python3")
