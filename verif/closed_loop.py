# ---------------------------------------------------------------
# closed_loop.py  --  the real logic trained on the model
# ---------------------------------------------------------------
import dataclasses
import json
import os
import pathlib
import shutil
import time

import numpy as np

from model.dfe import WORD_BITS, converge_index
from model.prbs import prbs

ROOT     = pathlib.Path(__file__).resolve().parent.parent
RTL      = ("reset_sync", "rx_gearbox", "dfe_adapt", "offset_cal", "train_seq", "prbs7_chk",
            "regs", "rx_logic")
TOPLEVEL = "rx_logic"
SLICERS  = ("DE", "DO", "EE", "EO")

# words between a word and the first word whose decisions see the codes it moved
LOOP_LATENCY_WORDS = 2


def rtl_sources():
    return [ROOT / "rtl" / f"{name}.sv" for name in RTL]


def check_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not found on PATH")


def build(build_dir):
    """Compile rx_logic for cocotb on Icarus; the log goes to build_dir."""
    from cocotb_tools.runner import get_runner

    check_tools()
    build_dir = pathlib.Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
    return runner


def simulate(runner, build_dir, test_dir, module, testcase=None, extra_env=None):
    """Run cocotb tests of module; returns (tests, failed) from the results file."""
    from cocotb_tools.runner import get_results

    test_dir = pathlib.Path(test_dir).resolve()
    build_dir = pathlib.Path(build_dir).resolve()
    test_dir.mkdir(parents=True, exist_ok=True)
    env = {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    env.update(extra_env or {})
    results = test_dir / "results.xml"
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, testcase=testcase, build_dir=build_dir,
                test_dir=test_dir, results_xml=str(results), extra_env=env, seed=1,
                log_file=test_dir / "sim.log")
    return get_results(results)


def run_on_model(pulse, ui, phase, taps, *, offset=0.0, noise_sigma=0.0, seed=1, ui_count=131072,
                 dead_zone=32, slicer_thresholds_mv=None, cal_input_mv=0.0, trim_lsb_mv=1.5, run_dir,
                 bits=None):
    """CAL, ADAPT for ui_count UI and RUN of rx_logic in Icarus, closed around the model.

    pulse and taps are as in model.dfe.adapt, bits default to PRBS7. slicer_thresholds_mv
    holds each slicer's switching point at trim code 0, a positive code lowering it by
    code x trim_lsb_mv. In CAL every slicer sees cal_input_mv and noise of noise_sigma,
    drawn from its own generator seeded with (seed, 1). offset is the summer output's
    offset in ADAPT and RUN. Without tap-3 (taps.tap3_lsb 0) TAP3 is held at code 0 by
    its override register, as the model holds it.
    """
    words = ui_count // WORD_BITS
    if not 1 <= words <= 0xFFFF:
        raise ValueError(f"ui_count must give 1 to 65535 words of {WORD_BITS} UI")
    thresholds = dict.fromkeys(SLICERS, 0.0) if slicer_thresholds_mv is None else dict(slicer_thresholds_mv)
    if sorted(thresholds) != sorted(SLICERS):
        raise ValueError(f"slicer_thresholds_mv needs exactly {', '.join(SLICERS)}")
    if trim_lsb_mv <= 0:
        raise ValueError("trim_lsb_mv must be positive")
    bits = prbs(7, words * WORD_BITS) if bits is None else np.asarray(bits)[:words * WORD_BITS]

    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    config = {
        "ui": ui, "phase": phase, "taps": dataclasses.asdict(taps), "offset": offset,
        "noise_sigma": noise_sigma, "seed": seed, "cal_seed": [seed, 1], "dead_zone": dead_zone,
        "slicer_thresholds_mv": {name: float(value) for name, value in thresholds.items()},
        "cal_input_mv": float(cal_input_mv), "trim_lsb_mv": trim_lsb_mv, "words": words,
    }
    (run_dir / "config.json").write_text(json.dumps(config, indent=1))
    result_path = run_dir / "result.json"
    result_path.unlink(missing_ok=True)
    np.savez(run_dir / "inputs.npz", pulse_t=pulse[0], pulse_v=pulse[1], bits=bits)

    started = time.perf_counter()
    runner = build(run_dir / "build")
    tests, failed = simulate(runner, run_dir / "build", run_dir, "verif.sequence_tb",
                             extra_env={"LOGIC_RUN_DIR": str(run_dir)})
    if tests != 1 or failed or not result_path.exists():
        raise RuntimeError(f"closed-loop simulation failed, see {run_dir / 'sim.log'}")
    seen = json.loads(result_path.read_text())

    final = [seen["final_codes"][name] for name in ("TAP1", "TAP2", "TAP3")]
    codes = np.array(seen["adapt_codes"] + [final], dtype=int).reshape(-1, 3)
    if seen["final_state"] == "RUN" and seen["adapt_words"] != words:
        raise RuntimeError(f"{seen['adapt_words']} ADAPT words driven against {words}")
    trace1, trace2, trace3 = codes.T
    return {
        "tap1_code": int(trace1[-1]),
        "tap2_code": int(trace2[-1]),
        "tap3_code": int(trace3[-1]),
        "tap1_trace": trace1,
        "tap2_trace": trace2,
        "tap3_trace": trace3,
        "converge_ui": converge_index(trace1, trace2, trace3) * WORD_BITS,
        "tap1_saturated": seen["tap1_saturated"],
        "tap2_saturated": seen["tap2_saturated"],
        "tap3_saturated": seen["tap3_saturated"],
        "trims": {name: int(seen["final_codes"][name]) for name in SLICERS},
        "cal_fail": seen["cal_fail"],
        "adapt_timeout": seen["adapt_timeout"],
        "final_state": seen["final_state"],
        "cal_words": len(seen["cal_trims"]),
        "cal_trims": seen["cal_trims"],
        "seconds": time.perf_counter() - started,
    }
