"""Running a bench's post script on a prepared run folder, as signoff does."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def run_post_script(script, folder, log):
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / script)], env=environment,
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}
