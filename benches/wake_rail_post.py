"""f0 of the main filter in the two 1 ms windows after READY rises again, following a wake-up from a rail."""

import os

import measure


def figures(folder, wake=24.501e-3, length=1e-3):
    data = measure.read_columns(os.path.join(folder, "wake_rail.txt"), ["vin", "vout", "vhold", "ready"])
    time = data["time"]
    later = time >= wake
    ready = measure.rising_edge(time[later], data["ready"][later])
    f0 = [measure.tone_f0_q(time, data["vin"], data["vout"], start, start + length)[0]
          for start in (ready, ready + length)]
    return {
        "wake_ready_ms": 1e3 * (ready - wake),
        "f0_ready_hz": f0[0],
        "f0_next_hz": f0[1],
        "f0_drift_pct": 100 * abs(f0[1] - f0[0]) / f0[1],
        "vhold_ready_v": float(measure.window(time, data["vhold"], ready, ready + length)[1].mean()),
    }


if __name__ == "__main__":
    measure.main(figures)
