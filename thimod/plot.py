"""Datasheet plots from bench run folders"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from thimod import measure  # noqa: E402


def spectrum(run, output, settle=512, record=4096, vdd=None):
    """Hann-windowed output spectrum of a sine record, in dB below full scale."""
    run = Path(run)
    if vdd is None:
        vdd = _supply(run / "run.sp")
    bits = measure.read_levels(run / "dout.txt", vdd, count=settle + record)[settle:]
    found = measure.sndr(bits)
    window = np.hanning(record)
    power = 2.0 * np.abs(np.fft.rfft(bits * window)) ** 2 / (record * np.sum(window**2))
    # Refer one bitstream unit to full scale, 1.0 V differential peak
    level = 10 * np.log10(np.maximum(power, 1e-30) * (vdd / measure.FULL_SCALE_V) ** 2 * 2)
    frequency = np.arange(len(power)) * measure.CLOCK_HZ / record

    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    axes.semilogx(frequency[1:] / 1e6, level[1:], linewidth=0.8)
    axes.axvline(measure.BAND_HZ / 1e6, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(f"{run.parent.name} at {run.name}: SNDR {found.sndr_db:.1f} dB in 500 kHz, {record} clocks, Hann")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_ylim(-140, 5)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, metadata={"Description": f"made by python3 -m thimod.plot spectrum from {run}"})
    print(f"wrote {output}: SNDR {found.sndr_db:.2f} dB")


def _supply(deck):
    """The deck's supply, from the last `.param vdd=` line, as ngspice takes the last one."""
    if not deck.is_file():
        raise measure.BitstreamError(f"no deck at {deck} to read the supply from; give --vdd")
    found = [line.split("vdd=")[1].split()[0] for line in deck.read_text(errors="replace").splitlines() if line.startswith(".param vdd=")]
    if not found:
        raise measure.BitstreamError(f"{deck} sets no vdd; give --vdd")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.plot")
    commands = parser.add_subparsers(dest="plot", required=True)
    command = commands.add_parser("spectrum")
    command.add_argument("--run", required=True, help="run folder holding dout.txt")
    command.add_argument("--output", required=True)
    command.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    try:
        spectrum(arguments.run, arguments.output, vdd=arguments.vdd)
    except (measure.BitstreamError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
