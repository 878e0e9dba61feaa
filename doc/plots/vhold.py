"""VHOLD against time in the lock bench at tt, slow and fast, from the records of the last sign-off run."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/filter/spec/lock")
    parser.add_argument("--output", default="doc/plots/vhold.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        data = measure.read_columns(os.path.join(arguments.runs, corner, "lock.txt"), ["vhold"])
        axes.plot(1e3 * data["time"], data["vhold"], label=corner, linewidth=1)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("VHOLD (V)")
    axes.set_title("lock from reset, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
