"""f0 of the main filter before power-down and over every window from 2 ms after wake-up, from two test tones."""

import os

import numpy as np

import measure


def f0_in(data, start, stop):
    return measure.tone_f0_q(data["time"], data["vin"], data["vout"], start, stop)[0]


def figures(folder, before=(13.5e-3, 14.5e-3), wake=24.501e-3, after=2e-3, length=1e-3, final=(40e-3, 41e-3)):
    data = measure.read_columns(os.path.join(folder, "wake.txt"), ["vin", "vout", "vhold"])
    settled = f0_in(data, *final)

    # the margin keeps a window that ends exactly at the end of the final window from being lost to rounding
    count = int(np.floor((final[1] - wake - after - length) / length + 1e-6)) + 1
    if count < 1:
        raise measure.MeasureError("no window fits between wake-up and the end of the final window")
    starts = wake + after + length * np.arange(count)
    f0 = [f0_in(data, start, start + length) for start in starts]
    errors = [abs(value - settled) / settled * 100 for value in f0]
    worst = int(np.argmax(errors))

    first = (starts[0], starts[0] + length)
    vhold = [measure.window(data["time"], data["vhold"], *span)[1].mean() for span in (before, first)]
    return {
        "f0_before_hz": f0_in(data, *before),
        "f0_wake_hz": f0[0],
        "f0_final_hz": settled,
        "f0_error_pct": errors[worst],
        "worst_after_ms": 1e3 * float(starts[worst] - wake),
        "vhold_step_mv": 1e3 * (vhold[1] - vhold[0]),
    }


if __name__ == "__main__":
    measure.main(figures)
