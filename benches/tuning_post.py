"""The filters' tuning current before the loop starts, and how far it moves when the loop integrator is enabled."""

import os

import numpy as np

import measure


def baseline(time, current, edge, before):
    _, resampled = measure.window(time, current, edge - before, edge)
    level = float(np.mean(resampled))
    if level <= 0:
        raise measure.MeasureError(f"the tuning current before {edge:g} s is {level:g} A, not positive")
    return level


def disturbance_pct(time, current, edge, before, after):
    level = baseline(time, current, edge, before)
    return 100 * measure.excursion(time, current, level, edge, edge + after) / level


def figures(folder, before=0.2e-3, after=1e-3):
    data = measure.read_columns(os.path.join(folder, "tuning.txt"), ["itune", "en_loop"])
    time, current = data["time"], data["itune"]
    enable = measure.rising_edge(time, data["en_loop"])
    return {
        "itune_na": 1e9 * baseline(time, current, enable, before),
        "itune_enable_pct": disturbance_pct(time, current, enable, before, after),
    }


if __name__ == "__main__":
    measure.main(figures)
