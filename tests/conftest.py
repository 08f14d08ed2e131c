import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_bench():
    """Run a command bench as signoff would, with only the given SIGNOFF_ settings."""
    def run(script, folder, **settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment |= settings
        return subprocess.run([sys.executable, str(ROOT / script)], env=environment, cwd=folder,
                              capture_output=True, text=True, timeout=60)
    return run
