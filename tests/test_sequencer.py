import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
BENCH = os.path.join(ROOT, "rtl", "tb_sequencer.sv")


def run_bench(folder, source):
    design = os.path.join(folder, "sequencer.sv")
    with open(design, "w") as handle:
        handle.write(source)
    program = os.path.join(folder, "tb_sequencer.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "tb_sequencer", "-o", program, design, BENCH],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, timeout=120)
    counts = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: int(value) for name, value in counts.items()}, result.stdout


def original():
    with open(RTL) as handle:
        return handle.read()


def test_bench_passes_the_design(tmp_path):
    code, counts, log = run_bench(str(tmp_path), original())
    assert counts == {"failures": 0, "unknown_outputs": 0}, log
    assert code == 0


# each a slip that the bench must catch
MUTANTS = {
    "held flag never set": ("if (state_next == LOCKED) held_valid <= 1'b1;",
                            "if (1'b0) held_valid <= 1'b1;"),
    "held flag ignored at wake-up": ("if (held_valid) begin", "if (1'b1) begin"),
    "loop stopped together with the isolation": ("en_loop_next = en_loop;", "en_loop_next = 1'b0;"),
    "copy not stopped by the synchronised PD": ("assign copy_enable = en_loop & ~isolate & ~pd_sync;",
                                                "assign copy_enable = en_loop & ~isolate;"),
    "copy left out of reset": ("assign copy = copy_gate & ~clk & reset_sync_n;",
                               "assign copy = copy_gate & ~clk;"),
    "copy on the high phase": ("assign copy = copy_gate & ~clk & reset_sync_n;",
                               "assign copy = copy_gate & clk & reset_sync_n;"),
    "lock count one short": ("COUNT_WIDTH'(LOCK_CYCLES - 1)", "COUNT_WIDTH'(LOCK_CYCLES - 2)"),
    "one synchroniser stage for PD": ("{pd_sync, pd_meta} <= {pd_meta, pd};",
                                      "{pd_sync, pd_meta} <= {pd, pd};"),
    "wake-up without the bias step": ("state_next = WAKING;",
                                      "begin state_next = ACQUIRING; count_next = LOCK_LOAD; end"),
    "wake-up from the held value with a short count": (
        "state_next = ACQUIRING;\n                    count_next = LOCK_LOAD;\n                end\n\n            default:",
        "state_next = ACQUIRING;\n                    count_next = COUNT_WIDTH'(7);\n                end\n\n            default:"),
    "acquisition through the whole lock count": ("acquire_next = ACQUIRE_CYCLES > 0 && count_next >= TRACK_FROM;",
                                                 "acquire_next = 1'b1;"),
    "acquisition dropped before the isolation": ("acquire_next = acquire;", "acquire_next = 1'b0;"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches(tmp_path, name):
    old, new = MUTANTS[name]
    source = original()
    assert source.count(old) == 1, f"mutant '{name}' no longer matches the design"
    code, counts, log = run_bench(str(tmp_path), source.replace(old, new))
    assert set(counts) == {"failures", "unknown_outputs"}, log
    assert counts["failures"] + counts["unknown_outputs"] > 0, log
    assert code != 0
