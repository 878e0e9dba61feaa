"""f0 of the main filter before power-down, 2 ms after wake-up and at the end, from two test tones."""

import os

import measure


def f0_in(data, start, stop):
    return measure.tone_f0_q(data["time"], data["vin"], data["vout"], start, stop)[0]


def figures(folder, before=(13.5e-3, 14.5e-3), wake=24.5e-3, after=2e-3, final=(40e-3, 41e-3)):
    data = measure.read_columns(os.path.join(folder, "wake.txt"), ["vin", "vout", "vhold"])
    early = f0_in(data, wake + after, wake + after + 1e-3)
    settled = f0_in(data, *final)
    return {
        "f0_before_hz": f0_in(data, *before),
        "f0_wake_hz": early,
        "f0_final_hz": settled,
        "f0_error_pct": abs(early - settled) / settled * 100,
        "vhold_step_mv": 1e3 * (measure.window(data["time"], data["vhold"], wake + after, wake + after + 1e-3)[1].mean()
                                - measure.window(data["time"], data["vhold"], *before)[1].mean()),
    }


if __name__ == "__main__":
    measure.main(figures)
