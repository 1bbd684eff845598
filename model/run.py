# ---------------------------------------------------------------
# run.py  --  adapt taps, choose phase, write codes.json
# ---------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy as np

from model.compare import compare
from model.dfe import WORD_BITS, Taps, adapt
from model.eye import crossings, margin_scan, mean_log10, peak_distortion_height, stat_eye
from model.phase import choose_phase
from model.prbs import prbs
from model.pulse import load_step, pulse_from_step, sample, settling_ui
from model.responses import load_responses
from verif.closed_loop import run_on_model

UI                  = 625e-12
DEAD_ZONE           = 32
ADAPT_UI            = 131072
CONVERGE_LIMIT_UI   = 65536
FRONTEND_NOISE_MV   = 1.0
JITTER_RMS_PS       = 1.0
SLICERS             = ("DE", "DO", "EE", "EO")
DJ_STEPS            = 9         # instants across the deterministic jitter, the centre among them
DATA_SLICERS        = ("DE", "DO")

# A run folder written before tap-3 holds no tap-3 figures, and its plots need only the rest.
REQUIRED_TWO_TAP    = ("tap1_lsb_mv", "tap2_lsb_mv", "tap1_at_edge_pct", "tap2_at_edge_pct",
                       "slicer_noise_sigma_mv", "slicer_offset_mv", "slicer_trim_lsb_mv",
                       "summer_offset_mv")
TAP3_FIGURES        = ("tap3_lsb_mv", "tap3_at_edge_pct")
REQUIRED            = REQUIRED_TWO_TAP + TAP3_FIGURES

# Figures of frontend_noise.sp and clkbuf_jitter.sp. A standalone run without them takes
# the defaults above, but signoff sets SIGNOFF_DIR for every bench, and there each figure
# must have been measured.
DESIGN_FIGURES      = ("frontend_noise_mv", "clk_rj_cki_ps", "summer_cal_offset_mv")
POSITIVE_FIGURES    = ("frontend_noise_mv", "clk_rj_cki_ps")
SIGNOFF_VARIABLE    = "SIGNOFF_DIR"


def load_blocks(path, required=REQUIRED):
    """Block figures as name -> float; every key of required must be there."""
    with pathlib.Path(path).open() as handle:
        blocks = json.load(handle)
    if not isinstance(blocks, dict):
        raise ValueError(f"{path}: expected a JSON object of name -> number")
    missing = [key for key in required if key not in blocks]
    if missing:
        raise KeyError(f"{path}: missing {', '.join(missing)}")
    figures = {}
    for key, value in blocks.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            if key in required or key in DESIGN_FIGURES:
                raise ValueError(f"{path}: {key} is not a finite number")
            continue
        figures[key] = float(value)
    for key in ("tap1_lsb_mv", "tap2_lsb_mv", "tap3_lsb_mv", "slicer_trim_lsb_mv") + POSITIVE_FIGURES:
        if key in figures and figures[key] <= 0:
            raise ValueError(f"{path}: {key} must be positive")
    if figures.get("slicer_noise_sigma_mv", 0.0) < 0:
        raise ValueError(f"{path}: slicer_noise_sigma_mv must not be negative")
    return figures


def tap_model(blocks, count=3):
    """Taps of the block figures. A settled share over 100 % is overshoot and counts as 1.

    count 2 holds tap-3 at code 0 (tap3_lsb 0), and the tap-3 figures may then be absent.
    """
    if count not in (2, 3):
        raise ValueError(f"{count} taps: the slice adapts 2 or 3")
    tap3 = {}
    if count == 3:
        tap3 = dict(tap3_lsb=blocks["tap3_lsb_mv"] * 1e-3,
                    tap3_edge_fraction=min(blocks["tap3_at_edge_pct"] / 100, 1.0))
    elif "tap3_at_edge_pct" in blocks:
        tap3 = dict(tap3_edge_fraction=min(blocks["tap3_at_edge_pct"] / 100, 1.0))
    return Taps(tap1_lsb=blocks["tap1_lsb_mv"] * 1e-3, tap2_lsb=blocks["tap2_lsb_mv"] * 1e-3,
                tap1_edge_fraction=min(blocks["tap1_at_edge_pct"] / 100, 1.0),
                tap2_edge_fraction=min(blocks["tap2_at_edge_pct"] / 100, 1.0), **tap3)


def recorded_taps(codes, blocks_path):
    """Taps and block figures of a finished run, from its codes.json (as loaded) and blocks.json.

    A run from before tap-3 has no tap3_code and no tap-3 block figures, and counts as a
    two-tap run with tap-3 at code 0.
    """
    if "tap3_code" not in codes:
        blocks = load_blocks(blocks_path, REQUIRED_TWO_TAP)
        return tap_model(blocks, 2), blocks
    count = codes.get("taps")
    if isinstance(count, bool) or count not in (2, 3):
        raise ValueError(f"codes.json: taps is {count!r}, expected 2 or 3")
    blocks = load_blocks(blocks_path)
    return tap_model(blocks, count), blocks


def slicer_threshold_mv(blocks, code):
    """Input at which a slicer switches at trim code `code` (mV at the summer output).

    The slicer deck gives slicer_offset_mv as the switching point at code 0, and a positive
    code lowers it by code x slicer_trim_lsb_mv, so a slicer decides 1 when its input
    exceeds slicer_offset_mv - code x LSB.
    """
    return blocks["slicer_offset_mv"] - code * blocks["slicer_trim_lsb_mv"]


def cal_input_mv(blocks):
    """Summer output in CAL, the input that every slicer sees while its trim is searched.

    frontend_noise.sp measures it with the CTLE in CAL. Without that figure, in a
    standalone run only, the summer output at zero line input stands for it.
    """
    return blocks.get("summer_cal_offset_mv", blocks["summer_offset_mv"])


def design_noise(blocks, frontend_default_mv, jitter_default_ps, signed_off):
    """Front-end noise (mV rms) and data clock jitter (ps rms), and the deck figures missing."""
    missing = [key for key in DESIGN_FIGURES if key not in blocks]
    if missing and signed_off:
        raise KeyError(f"block figures lack {', '.join(missing)}, which a signed-off run "
                       f"must take from frontend_noise.sp and clkbuf_jitter.sp")
    frontend = blocks.get("frontend_noise_mv", frontend_default_mv)
    jitter = blocks.get("clk_rj_cki_ps", jitter_default_ps)
    if not (frontend > 0 and jitter > 0):
        raise ValueError("front-end noise and jitter must be positive")
    return frontend, jitter, missing


def eye_offsets(blocks, trims):
    """Shift of the data eye against each data slicer's trimmed threshold (V).

    The summer output carries summer_offset_mv on top of the signal, so the slicer decides
    1 when signal + summer_offset_mv exceeds its threshold.
    """
    return {name: (blocks["summer_offset_mv"] - slicer_threshold_mv(blocks, trims[name])) * 1e-3
            for name in DATA_SLICERS}


def join_data_slicers(log10_bers, heights):
    """DE and DO taken as one slicer: the BER the mean of the two, the height the lower.

    Each argument holds an entry for each data slicer, a figure or an array over the phase.
    """
    return mean_log10(log10_bers), np.min(heights, axis=0)


def data_eye(pulse, phase, codes, taps, noise, jitter, offsets):
    """Statistical eye of the data slicers, joined by join_data_slicers, the width the worse."""
    eyes = [stat_eye(pulse, UI, phase, codes, taps, noise, jitter, offset=offsets[name])
            for name in DATA_SLICERS]
    log10_ber, height = join_data_slicers([eye.log10_ber for eye in eyes],
                                          [eye.height_at_ber for eye in eyes])

    # The other fields of the eye do not depend on the slicer's offset, so DE's stand.
    return dataclasses.replace(eyes[0], log10_ber=float(log10_ber), height_at_ber=float(height),
                               width_ui=min(eye.width_ui for eye in eyes))


def ber_with_dj(pulse, phase, codes, taps, noise, jitter, offsets, dj, steps=DJ_STEPS):
    """log10 BER of the data slicers with deterministic jitter dj (s, peak to peak).

    The host's clock recovery follows the edge slicers, so the data clock may sit anywhere
    within the crossings' spread about the chosen phase. The estimate is the worst of steps
    instants across it, each with the random jitter and the noise.
    """
    if not (np.isfinite(dj) and dj >= 0):
        raise ValueError("deterministic jitter must be finite and not negative")
    shifts = np.linspace(-dj / 2, dj / 2, steps)
    scans = [margin_scan(pulse, UI, phase, codes, taps, noise, jitter, shifts, offset=offsets[name]).log10_ber
             for name in DATA_SLICERS]
    return float(np.max(mean_log10(np.array(scans))))


def decision_errors(pulse, phase, codes, taps, blocks, trims, offset):
    """PRBS7 bits that the data slicers decide wrongly at the held codes, noise-free.

    Sixteen periods fill whole words. The feedback is the slicers' own decisions, started
    from the three sent bits ahead of the first, and every slicer has its trimmed threshold.
    """
    thresholds = tuple(slicer_threshold_mv(blocks, trims[name]) * 1e-3 for name in SLICERS)
    # every tap held, so the dead zone moves nothing
    record = adapt(pulse, UI, phase, taps, prbs(7, 127 * WORD_BITS), dead_zone=1, start=tuple(codes),
                   offset=offset, slicer_thresholds=thresholds, held=(1, 2, 3))
    return record.decision_errors


def train_logic(pulse, phase, taps, blocks, args, noise, offset, run_dir):
    """CAL, ADAPT and RUN of the SystemVerilog logic in Icarus, closed around the model."""
    thresholds = {name: slicer_threshold_mv(blocks, 0) for name in SLICERS}
    logic = run_on_model(pulse, UI, phase, taps, offset=offset, noise_sigma=noise, seed=args.seed,
                         ui_count=args.ui_count, dead_zone=args.dead_zone,
                         slicer_thresholds_mv=thresholds, cal_input_mv=cal_input_mv(blocks),
                         trim_lsb_mv=blocks["slicer_trim_lsb_mv"], run_dir=run_dir)
    if logic["cal_fail"] or logic["final_state"] != "RUN":
        raise RuntimeError(f"logic ended in {logic['final_state']} (CAL_FAIL {int(logic['cal_fail'])}), "
                           f"see {run_dir}")
    return logic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run",
                                     description="adapt the DFE on the model and choose the data phase")
    parser.add_argument("--step", required=True, help="step response CSV (time_s,volts)")
    parser.add_argument("--blocks", required=True, help="block figures JSON")
    parser.add_argument("--out", required=True, help="codes JSON to write")
    parser.add_argument("--trace", help="JSON of the tap codes a word to write")
    parser.add_argument("--logic-dir", help="run folder of the logic in Icarus (default: beside --out)")
    parser.add_argument("--dead-zone", type=int, default=DEAD_ZONE)
    parser.add_argument("--ui-count", type=int, default=ADAPT_UI)
    parser.add_argument("--frontend-noise-mv", type=float, default=FRONTEND_NOISE_MV,
                        help="front-end noise where the block figures lack frontend_noise_mv "
                             "(standalone runs only)")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_RMS_PS,
                        help="CKI random jitter where the block figures lack clk_rj_cki_ps "
                             "(standalone runs only)")
    parser.add_argument("--tap-responses",
                        help="tap responses in time (tap_responses.json of the block benches); "
                             "without it every tap holds its settled share at the edge (standalone "
                             "runs only)")
    parser.add_argument("--taps", type=int, choices=(2, 3), default=3,
                        help="taps adapted; 2 holds tap-3 at code 0 (default 3)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.ui_count < ADAPT_UI:
        parser.error(f"--ui-count must be at least {ADAPT_UI}")

    # inputs
    blocks = load_blocks(args.blocks)
    t, s = load_step(args.step)
    pulse = pulse_from_step(t, s, UI)
    offset = blocks["summer_offset_mv"] * 1e-3
    taps = tap_model(blocks, args.taps)

    # noise and jitter of the design's own devices
    signed_off = bool(os.environ.get(SIGNOFF_VARIABLE))

    # taps in time, which a signed-off run must have measured
    responses = None
    if args.tap_responses:
        responses = load_responses(args.tap_responses)
        taps = dataclasses.replace(taps, edge_levels=responses.edge_levels())
    elif signed_off:
        raise KeyError("a signed-off run needs --tap-responses from tap1_loop.sp")
    else:
        print("model: no tap responses, so every tap holds its settled share at the edge",
              file=sys.stderr)
    frontend_mv, jitter_ps, assumed = design_noise(blocks, args.frontend_noise_mv, args.jitter_ps,
                                                   signed_off)
    noise_mv = math.hypot(blocks["slicer_noise_sigma_mv"], frontend_mv)
    noise = noise_mv * 1e-3
    jitter = jitter_ps * 1e-12
    cal_mv = cal_input_mv(blocks)
    print(f"model: noise {noise_mv:.3g} mV rms (slicer {blocks['slicer_noise_sigma_mv']:.3g}, "
          f"front end {frontend_mv:.3g}), random jitter of CKI {jitter_ps:.3g} ps rms, "
          f"CAL input {cal_mv:.3g} mV", file=sys.stderr)
    if assumed:
        print(f"model: no {', '.join(assumed)} in the block figures, so the standalone "
              f"defaults stand in", file=sys.stderr)

    # phase scan with PRBS7 adaptation at every phase
    bits7 = prbs(7, args.ui_count)
    scan = choose_phase(pulse, UI, taps, bits7, args.dead_zone, noise_sigma=noise,
                        seed=args.seed, offset=offset)
    phase = scan.phase
    settle = settling_ui(pulse, UI, phase)

    # the logic calibrates the slicers and adapts the taps at the chosen phase
    out = pathlib.Path(args.out)
    logic_dir = pathlib.Path(args.logic_dir) if args.logic_dir else out.parent / "logic"
    logic = train_logic(pulse, phase, taps, blocks, args, noise, offset, logic_dir)
    codes = (logic["tap1_code"], logic["tap2_code"], logic["tap3_code"])
    trims = logic["trims"]
    if taps.count == 2 and codes[2] != 0:
        raise RuntimeError(f"the logic moved tap-3 to {codes[2]} while it was held at 0, see {logic_dir}")

    # cross-check on PRBS15 from the same start
    check = adapt(pulse, UI, phase, taps, prbs(15, args.ui_count), args.dead_zone,
                  noise_sigma=noise, seed=args.seed, offset=offset)
    delta = max(abs(check.tap1_code - codes[0]), abs(check.tap2_code - codes[1]),
                abs(check.tap3_code - codes[2]))

    # eyes at the chosen phase and codes
    height = peak_distortion_height(pulse, UI, phase, codes, taps, prbs(7))
    offsets = eye_offsets(blocks, trims)
    eye = data_eye(pulse, phase, codes, taps, noise, jitter, offsets)
    early, late, second, third = sample(pulse, phase + UI * np.array([-0.5, 0.5, 1.5, 2.5]))
    c1, c2, c3 = late - early, second, third
    lane_like = crossings(pulse, UI, phase, codes, taps, prbs(7), responses, offset)
    spread = lane_like.spread_ui
    spread_all = crossings(pulse, UI, phase, codes, taps, None, responses, offset).spread_ui
    wrong = decision_errors(pulse, phase, codes, taps, blocks, trims, offset)

    # the BER estimate's deterministic jitter is the crossing spread over every history
    dj_ui = min(spread_all, 1.0)
    log10_ber = ber_with_dj(pulse, phase, codes, taps, noise, jitter, offsets, dj_ui * UI)

    # zero forcing on the same pulse and phase, of tap-3 too where it is adapted
    versus = compare(pulse, UI, phase, codes, taps, responses, offset)
    rule, zero = versus.rule, versus.zero_forcing
    tap3_mv = taps.weights(codes)[2] * 1e3

    if logic["converge_ui"] > CONVERGE_LIMIT_UI:
        print(f"model: taps settle after {logic['converge_ui']} UI", file=sys.stderr)
    if logic["adapt_timeout"]:
        print("model: the logic flagged an adaptation time-out", file=sys.stderr)

    result = {
        "tap1_code": int(codes[0]),
        "tap2_code": int(codes[1]),
        "tap3_code": int(codes[2]),
        "tap1_saturated": bool(logic["tap1_saturated"]),
        "tap2_saturated": bool(logic["tap2_saturated"]),
        "tap3_saturated": bool(logic["tap3_saturated"]),
        "taps": taps.count,
        "cki_phase_s": float(phase),
        "phase_index": int(scan.index),
        "trim_codes": trims,
        "model_eye_height_mv": float(height * 1e3),
        "stat_eye_height_mv": float(eye.height_at_ber * 1e3),
        "eye_width_ui": float(eye.width_ui),
        "log10_ber": float(log10_ber),
        "log10_ber_random": float(eye.log10_ber),
        "dj_ui": float(dj_ui),
        "decision_errors": int(wrong),
        "noise_sigma_mv": float(noise_mv),
        "frontend_noise_mv": float(frontend_mv),
        "jitter_rms_ps": float(jitter_ps),
        "cal_input_mv": float(cal_mv),
        "converge_ui": int(logic["converge_ui"]),
        "adapt_timeout": bool(logic["adapt_timeout"]),
        "prbs15_code_delta": int(delta),
        "offset_mv": float(offset * 1e3),
        "settle_ui": int(settle),
        "tap1_edge_fraction": float(taps.tap1_edge_fraction),
        "tap2_edge_fraction": float(taps.tap2_edge_fraction),
        "tap3_edge_fraction": float(taps.tap3_edge_fraction),
        "edge_jitter_ui": float(spread),
        "edge_jitter_all_ui": float(spread_all),
        "edge_rise_ui": lane_like.rise_mean_ui,
        "edge_fall_ui": lane_like.fall_mean_ui,
        "tap_responses": responses is not None,
        "tap1_mv": rule.weights[0] * 1e3,
        "tap2_mv": rule.weights[1] * 1e3,
        "tap3_mv": tap3_mv,
        "zf_tap1_mv": zero.weights[0] * 1e3,
        "zf_tap2_mv": zero.weights[1] * 1e3,
        "zf_tap1_code": zero.codes[0],
        "zf_tap2_code": zero.codes[1],
        "zf_tap1_saturated": versus.saturated[0],
        "zf_tap2_saturated": versus.saturated[1],
        "tap1_over_zf_pct": versus.ratio_pct[0],
        "tap2_over_zf_pct": versus.ratio_pct[1],
        "worst_eye_height_mv": rule.worst_eye_height * 1e3,
        "zf_worst_eye_height_mv": zero.worst_eye_height * 1e3,
        "zf_edge_jitter_ui": zero.edge_jitter,
        "zf_edge_jitter_all_ui": zero.edge_jitter_all,
    }
    if taps.count == 3:
        result.update({
            "zf_tap3_mv": zero.weights[2] * 1e3,
            "zf_tap3_code": zero.codes[2],
            "zf_tap3_saturated": versus.saturated[2],
            "tap3_over_zf_pct": versus.ratio_pct[2],
        })
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    if args.trace:
        trace = {"dead_zone": args.dead_zone, "tap1_trace": logic["tap1_trace"].tolist(),
                 "tap2_trace": logic["tap2_trace"].tolist(), "tap3_trace": logic["tap3_trace"].tolist()}
        pathlib.Path(args.trace).write_text(json.dumps(trace) + "\n")

    figures = [
        ("tap1_code",                  codes[0]),
        ("tap2_code",                  codes[1]),
        ("tap3_code",                  codes[2]),
        ("tap1_saturated",             int(logic["tap1_saturated"])),
        ("tap2_saturated",             int(logic["tap2_saturated"])),
        ("tap3_saturated",             int(logic["tap3_saturated"])),
        ("model_taps",                 taps.count),
        ("tap_converge_ui",            logic["converge_ui"]),
        ("adapt_timeout",              int(logic["adapt_timeout"])),
        ("model_eye_height_mv",        height * 1e3),
        ("model_eye_width_ui",         eye.width_ui),
        ("model_log10_ber",            log10_ber),
        ("model_log10_ber_random",     eye.log10_ber),
        ("model_dj_ui",                dj_ui),
        ("model_decision_errors",      wrong),
        ("model_noise_sigma_mv",       noise_mv),
        ("model_frontend_noise_mv",    frontend_mv),
        ("model_jitter_rms_ps",        jitter_ps),
        ("model_cal_input_mv",         cal_mv),
        ("cki_phase_ps",               phase * 1e12),
        ("model_offset_mv",            offset * 1e3),
        ("pulse_settle_ui",            settle),
        ("prbs15_code_delta",          delta),
        ("c1_target_mv",               c1 * 1e3),
        ("c2_target_mv",               c2 * 1e3),
        ("c3_target_mv",               c3 * 1e3),
        ("trim_de_code",               trims["DE"]),
        ("trim_do_code",               trims["DO"]),
        ("trim_ee_code",               trims["EE"]),
        ("trim_eo_code",               trims["EO"]),
        ("logic_seconds",              logic["seconds"]),
        ("model_edge_jitter_ui",       spread),
        ("model_edge_jitter_all_ui",   spread_all),
        ("model_edge_rise_ui",         lane_like.rise_mean_ui),
        ("model_edge_fall_ui",         lane_like.fall_mean_ui),
        ("model_edge_rise_minus_fall_ui", lane_like.rise_mean_ui - lane_like.fall_mean_ui),
        ("model_tap_responses",        int(responses is not None)),
        ("model_tap1_edge_fraction",   taps.tap1_edge_fraction),
        ("model_tap2_edge_fraction",   taps.tap2_edge_fraction),
        ("model_tap3_edge_fraction",   taps.tap3_edge_fraction),
        ("tap1_mv",                    rule.weights[0] * 1e3),
        ("tap2_mv",                    rule.weights[1] * 1e3),
        ("tap3_mv",                    tap3_mv),
        ("zf_tap1_mv",                 zero.weights[0] * 1e3),
        ("zf_tap2_mv",                 zero.weights[1] * 1e3),
        ("zf_tap1_code",               zero.codes[0]),
        ("zf_tap2_code",               zero.codes[1]),
        ("zf_tap1_saturated",          int(versus.saturated[0])),
        ("zf_tap2_saturated",          int(versus.saturated[1])),
        ("tap1_over_zf_pct",           versus.ratio_pct[0]),
        ("tap2_over_zf_pct",           versus.ratio_pct[1]),
        ("worst_eye_height_mv",        rule.worst_eye_height * 1e3),
        ("zf_worst_eye_height_mv",     zero.worst_eye_height * 1e3),
        ("zf_edge_jitter_ui",          zero.edge_jitter),
        ("zf_edge_jitter_all_ui",      zero.edge_jitter_all),
    ]
    if taps.count == 3:
        figures += [
            ("zf_tap3_mv",             zero.weights[2] * 1e3),
            ("zf_tap3_code",           zero.codes[2]),
            ("zf_tap3_saturated",      int(versus.saturated[2])),
            ("tap3_over_zf_pct",       versus.ratio_pct[2]),
        ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
