"""Operating point check of a deck run"""

import os
import sys
from pathlib import Path

from . import measure, ngspice


def fallback_lines(text):
    """Lines that show a failed operating point or any other ngspice error."""
    lines = text.splitlines()
    return [lines[index] for index in ngspice.error_lines(lines)]


def check(log_path):
    """Raise MeasurementError unless the run's log exists and shows a converged operating point."""
    path = Path(log_path)
    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing, so the operating point cannot be checked")
    found = fallback_lines(path.read_text(errors="replace"))
    if found:
        raise measure.MeasurementError(f"{path}: {found[0].strip()}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check(folder / "run.log")
    except measure.MeasurementError as error:
        print(f"operating point failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("operating point converged without stepping failure or transient op")


if __name__ == "__main__":
    main()
