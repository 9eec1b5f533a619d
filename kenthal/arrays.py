"""Step error of the tail arrays from the model's unit currents"""

import os
from pathlib import Path

import numpy as np

from . import channel, command, levermap


def step_errors(device):
    """Largest step error of each array in LSB, its hold nodes at the DAC common mode and the codes at reset."""
    reset = [channel.RESET_CODE] * len(channel.LEVERS)
    found = {}
    for lever in channel.LEVERS:
        units = levermap.units_from_sweep(device.tail_currents(lever, reset))
        found[lever] = levermap.step_error_lsb(units)
        print(f"{lever}: units {', '.join(f'{unit / units[0]:.4g}' for unit in units)} times bit 0 "
              f"({1e6 * units[0]:.4g} uA), largest step error {found[lever]:.3f} LSB", flush=True)
    return found


def main():
    device = channel.Channel(Path(os.environ.get("SIGNOFF_DIR", ".")))
    device.hold_levels = (np.full(channel.CODES, channel.VCM), np.full(channel.CODES, channel.VCM))
    found = step_errors(device)
    for lever, step in found.items():
        print(f"step_error_{lever}_lsb = {step:.6g}")
    print(f"step_error_lsb = {max(found.values()):.6g}")


if __name__ == "__main__":
    command.run(main, "arrays")
