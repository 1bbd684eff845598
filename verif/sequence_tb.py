# ---------------------------------------------------------------
# sequence_tb.py  --  one whole training sequence on the model
# ---------------------------------------------------------------
import json
import os
import pathlib

import cocotb
import numpy as np

from model.dfe import Taps
from verif.driver import (ADAPT_LENGTH, DEAD_ZONE, AdaptAfterCal, CalStream, Logic, configure,
                          run_sequence, tap3_hold)


@cocotb.test()
async def training_sequence(dut):
    run_dir = pathlib.Path(os.environ["LOGIC_RUN_DIR"])
    config = json.loads((run_dir / "config.json").read_text())
    arrays = np.load(run_dir / "inputs.npz")
    pulse = (arrays["pulse_t"], arrays["pulse_v"])
    taps = Taps(**config["taps"])
    lsb_mv = config["trim_lsb_mv"]
    thresholds_mv = config["slicer_thresholds_mv"]

    logic = Logic(dut)
    await logic.reset()
    await configure(logic, {DEAD_ZONE: config["dead_zone"], ADAPT_LENGTH: config["words"]} | tap3_hold(taps))

    cal = CalStream(thresholds_mv, lsb_mv, config["noise_sigma"] * 1e3, config["cal_seed"],
                    config["cal_input_mv"])
    adapt = AdaptAfterCal(logic, thresholds_mv, lsb_mv, pulse, config["ui"], config["phase"], taps,
                          arrays["bits"], noise_sigma=config["noise_sigma"], seed=config["seed"],
                          offset=config["offset"])
    seen = await run_sequence(logic, cal=cal, adapt=adapt)
    result = {key: seen[key] for key in ("final_state", "final_codes", "cal_fail", "adapt_timeout",
                                         "tap1_saturated", "tap2_saturated", "tap3_saturated", "trim_failed",
                                         "cal_trims", "adapt_codes", "adapt_words")}
    result["states_seen"] = sorted(set(seen["states"]))
    (run_dir / "result.json").write_text(json.dumps(result))
