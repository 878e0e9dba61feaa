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
    "held flag never set": ("held_valid_next = 1'b1;", "held_valid_next = 1'b0;"),
    "held flag ignored at wake-up": ("if (held_valid) begin", "if (1'b1) begin"),
    "held flag not cleared at wake-up": (
        "\n        else if (state == POWERED_DOWN && state_next != POWERED_DOWN)\n            held_valid_next = 1'b0;",
        ""),
    "held flag lost while the core is off": ("else if (release_n) held_valid <= held_valid_next;",
                                             "else                held_valid <= held_valid_next;"),
    "supply of the core never cut": ("else        sleep <= pd & (sleep | request);",
                                     "else        sleep <= 1'b0;"),
    "supply of the core cut at PD": ("else        sleep <= pd & (sleep | request);",
                                     "else        sleep <= pd;"),
    "core kept out of reset while off": ("assign core_reset_n = rst_n & ~sleep;",
                                         "assign core_reset_n = rst_n;"),
    "core released one edge early": ("else               {release_n, release_meta} <= {release_meta, 1'b1};",
                                     "else               {release_n, release_meta} <= 2'b11;"),
    "loop stopped together with the isolation": ("en_loop_next = en_loop;", "en_loop_next = 1'b0;"),
    "copy kept on through the isolation": ("assign copy_next = en_loop_next & ~isolate_next;",
                                           "assign copy_next = en_loop_next;"),
    "copy from the present outputs": ("assign copy_next = en_loop_next & ~isolate_next;",
                                      "assign copy_next = en_loop & ~isolate;"),
    "copy left out of reset": ("            copy    <= 1'b0;\n", ""),
    "isolation dropped in reset": ("            isolate <= 1'b1;\n", "            isolate <= 1'b0;\n"),
    "power register left out of reset": ("            powered <= 1'b0;\n", ""),
    "state left out of reset": ("            state   <= POWERED_DOWN;\n", ""),
    "lock count one short": ("COUNT_WIDTH'(LOCK_CYCLES - 1)", "COUNT_WIDTH'(LOCK_CYCLES - 2)"),
    "one synchroniser stage for PD": ("{pd_sync, pd_meta} <= {pd_meta, pd};",
                                      "{pd_sync, pd_meta} <= {pd, pd};"),
    "wake wait skipped": ("state_next = WAKING;\n                        count_next = WAKE_LOAD;",
                          "state_next = ACQUIRING;\n                        count_next = LOCK_LOAD;"),
    "wake wait one cycle short": ("COUNT_WIDTH'(WAKE_CYCLES - 1)", "COUNT_WIDTH'(WAKE_CYCLES - 2)"),
    "loop off during the wake wait": ("en_loop_next = 1'b1;\n                isolate_next = 1'b1;",
                                      "isolate_next = 1'b1;"),
    "isolation released during the wake wait": (
        "en_loop_next = 1'b1;\n                isolate_next = 1'b1;", "en_loop_next = 1'b1;"),
    "wake-up from the held value with a short count": (
        "state_next = ACQUIRING;\n                    count_next = LOCK_LOAD;\n                end else begin\n"
        "                    count_next = count - 1'b1;\n                end\n\n            default:",
        "state_next = ACQUIRING;\n                    count_next = COUNT_WIDTH'(7);\n                end else begin\n"
        "                    count_next = count - 1'b1;\n                end\n\n            default:"),
    "copy_late on the rising edge": ("always_ff @(negedge clk or negedge release_n)\n        if (!release_n) copy_late",
                                     "always_ff @(posedge clk or negedge release_n)\n        if (!release_n) copy_late"),
    "copy_late a cycle early": ("else            copy_late <= copy;", "else            copy_late <= copy_next;"),
    "copy_late left out of reset": ("if (!release_n) copy_late <= 1'b0;", "if (1'b0) copy_late <= 1'b0;"),
}


# slips that no longer change any pin, listed as misses
EQUIVALENT = {
    "copy_late left out of reset": "the wrapper clamps copy_late until the release, and the falling edges of the "
                                   "release's two cycles load it from the reset copy",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=EQUIVALENT[name])) if name in EQUIVALENT
    else name
    for name in sorted(MUTANTS)
])
def test_bench_catches(tmp_path, name):
    old, new = MUTANTS[name]
    source = original()
    assert source.count(old) == 1, f"mutant '{name}' no longer matches the design"
    code, counts, log = run_bench(str(tmp_path), source.replace(old, new))
    assert set(counts) == {"failures", "unknown_outputs"}, log
    assert counts["failures"] + counts["unknown_outputs"] > 0, log
    assert code != 0
