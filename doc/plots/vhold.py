"""VHOLD against time in the lock bench, at tt, slow and fast and in every mismatch sample, from the records of the last sign-off run."""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def vhold(folder):
    data = measure.read_columns(os.path.join(folder, "lock.txt"), ["vhold"])
    return 1e3 * data["time"], data["vhold"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/filter/spec/lock")
    parser.add_argument("--output", default="doc/plots/vhold.png")
    arguments = parser.parse_args()

    figure, (corners, samples) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100, sharey=True)
    for corner in CORNERS:
        corners.plot(*vhold(os.path.join(arguments.runs, corner)), label=corner, color=COLOURS[corner], linewidth=1)

        # a missing sample is a failed run, so it stops the plot rather than thinning it
        folders = sorted(glob.glob(os.path.join(arguments.runs, f"{corner}_sample_*")))
        if len(folders) != 8:
            raise measure.MeasureError(f"{len(folders)} mismatch samples at {corner}, expected 8")
        for folder in folders:
            samples.plot(*vhold(folder), color=COLOURS[corner], linewidth=0.6)

    corners.set_title("corners")
    samples.set_title("8 mismatch samples at each corner")
    corners.set_ylabel("VHOLD (V)")
    for axes in (corners, samples):
        axes.set_xlabel("time from reset (ms)")
        axes.grid(True, linewidth=0.3)
    corners.legend()
    figure.suptitle("lock from reset, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
