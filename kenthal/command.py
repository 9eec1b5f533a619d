"""Entry point of the command benches"""

import sys

from . import icarus, measure, ngspice


def run(main, name):
    """Run a bench's main, and exit non-zero with a clear message when it cannot measure."""
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationError, icarus.ModelError, ValueError, KeyError,
            OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
