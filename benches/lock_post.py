"""f0 and Q of the main filter from two test tones after lock, its drift, and the loop's settling on VHOLD."""

import argparse
import os

import measure

# lock band on VHOLD, 0.20% of f0 at tt, the steepest corner (0.132% per mV around the 5 kHz point)
LOCK_BAND_V = 1.5e-3


def figures(folder, tones=(4000.0, 6000.0), tone_window=(14.5e-3, 15.5e-3)):
    data = measure.read_columns(os.path.join(folder, "lock.txt"), ["vin", "vout", "vhold", "preset"])
    time, vhold = data["time"], data["vhold"]
    loop_start = measure.falling_edge(time, data["preset"])

    start, stop = tone_window
    length = stop - start
    f0, quality = measure.tone_f0_q(time, data["vin"], data["vout"], start, stop, tones)
    f0_before = measure.tone_f0_q(time, data["vin"], data["vout"], start - length, start, tones)[0]
    f0_early = measure.tone_f0_q(time, data["vin"], data["vout"], start - 2 * length, start - length, tones)[0]
    found = {
        "f0_hz": f0,
        "tone_q": quality,
        "f0_early_hz": f0_early,
        "f0_drift_pct": 100 * abs(f0 - f0_before) / f0,
        "overshoot_pct": measure.overshoot_pct(time, vhold, loop_start, start, stop),
        "vhold_ripple_mvpp": 1e3 * measure.peak_to_peak(time, vhold, start, stop),
    }

    # an unsettled loop still has an f0 to judge, so the lock time alone is left out
    try:
        found["lock_ms"] = 1e3 * measure.settling_time(time, vhold, loop_start, start, stop, LOCK_BAND_V)
    except measure.MeasureError as error:
        print(f"note: no lock time, {error}")
    return found


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--window", nargs=2, type=float)
    arguments = parser.parse_args()
    given = {"tone_window": tuple(arguments.window) if arguments.window else None}
    measure.main(lambda folder: figures(folder, **{name: value for name, value in given.items() if value is not None}))
