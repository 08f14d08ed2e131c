"""Wake-up figure of the wake bench, from its log and wake.dat."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lerix.measure import MeasureError  # noqa: E402
from lerix.spice import SpiceError  # noqa: E402
from lerix.wake import measure, read_timing, read_waves  # noqa: E402


def main(folder):
    timing = read_timing((folder / "run.log").read_text())
    figures, withheld = measure(timing, read_waves(folder / "wake.dat"))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if withheld:
        print(f"wake_post: no wake_us, {'; '.join(withheld)}", file=sys.stderr)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("wake_post: SIGNOFF_DIR is not set")
    try:
        main(Path(folder))
    except (OSError, SpiceError, MeasureError) as error:
        sys.exit(f"wake_post: {error}")
