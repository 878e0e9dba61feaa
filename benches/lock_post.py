"""f0 and Q of the main filter from two test tones after lock, and the loop's settling on VHOLD."""

import argparse
import os

import numpy as np

import measure


def figures(folder, tones=(4000.0, 6000.0), tone_window=(14.5e-3, 15.5e-3), share=0.01):
    data = measure.read_columns(os.path.join(folder, "lock.txt"), ["vin", "vout", "vhold", "preset"])
    time = data["time"]
    loop_start = measure.falling_edge(time, data["preset"])
    start, stop = tone_window
    f0, quality = measure.tone_f0_q(time, data["vin"], data["vout"], start, stop, tones)
    settled = (start - 1.5e-3, start - 0.5e-3)
    final = float(np.mean(measure.window(time, data["vhold"], *settled)[1]))
    found = {
        "f0_hz": f0,
        "tone_q": quality,
        "overshoot_pct": measure.overshoot_pct(time, data["vhold"], loop_start, *settled),
        "vhold_ripple_mvpp": 1e3 * measure.peak_to_peak(time, data["vhold"], *settled),
    }

    # an unsettled loop still has an f0 to judge, so the lock time alone is left out
    try:
        found["lock_ms"] = 1e3 * measure.settling_time(time, data["vhold"], loop_start, *settled, share * final)
    except measure.MeasureError as error:
        print(f"note: no lock time, {error}")
    return found


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--window", nargs=2, type=float)
    arguments = parser.parse_args()
    given = {"tone_window": tuple(arguments.window) if arguments.window else None}
    measure.main(lambda folder: figures(folder, **{name: value for name, value in given.items() if value is not None}))
