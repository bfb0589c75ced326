"""Phase margin of the drawn op-amp in its first integrator"""

import argparse
import os
import sys
from pathlib import Path

from thimod.loopgain import LoopError, check_operating_point, loop_gain, margins, read_complex


def measure(folder):
    """Margins of the differential integrator loop from the two injection runs of opamp_loop."""
    worst = check_operating_point(folder / "opamp_op.txt")
    print(f"op-amp outputs within {worst * 1e3:.1f} mV of VCM")
    frequency, voltages = read_complex(folder / "opamp_int1_v.txt", 4)
    current_frequency, currents = read_complex(folder / "opamp_int1_i.txt", 2)
    if len(current_frequency) != len(frequency) or abs(current_frequency[-1] / frequency[-1] - 1) > 1e-9:
        raise LoopError("the voltage and current runs have different frequency points")
    return margins(frequency, loop_gain(voltages, currents))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.opamp_loop")
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not str(folder) or not folder.is_dir():
            raise LoopError(f"no run folder at {folder!s:.200}")
        found = measure(folder)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ugf_mhz = {found.ugf_hz / 1e6:.3f}")
    print(f"phase_margin_deg = {found.pm_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
