# ---------------------------------------------------------------
# plot_margin.py  --  bathtub and margin scan from the model
# ---------------------------------------------------------------
"""Usage: python3 -m model.plot_margin RUN_FOLDER [--out doc/img/bathtub.png]

RUN_FOLDER is a blocks run of the lane bench (it holds step.csv, blocks.json and codes.json).
"""
import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.eye import TARGET_BER, MarginScan, margin_scan  # noqa: E402
from model.pulse import load_step, pulse_from_step  # noqa: E402
from model.records import json_object  # noqa: E402
from model.run import DATA_SLICERS, UI, eye_offsets, join_data_slicers, recorded_taps  # noqa: E402

ROOT          = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_OUT   = ROOT / "build" / "margin" / "bathtub.png"
STEPS         = 256         # phase steps over the UI
FLOOR         = -40.0       # lowest log10 BER drawn
CODE_KEYS     = ("tap1_code", "tap2_code", "tap3_code")
OPTIONAL_KEYS = {"tap3_code": 0}        # a run from before tap-3
NUMBER_KEYS   = ("cki_phase_s", "noise_sigma_mv", "jitter_rms_ps")
# The scan holds the random jitter and the noise alone. A run that also took the crossings'
# deterministic jitter keeps this figure as log10_ber_random, an earlier run as log10_ber.
BER_KEYS      = ("log10_ber_random", "log10_ber")


def _number(path, codes, key):
    value = codes.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is missing or not a finite number")
    return float(value)


def _code(path, value, key):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{path}: {key} is missing or not an integer")
    return value


def load_run(folder):
    """Pulse, codes, taps and the noise, jitter and data slicer thresholds that the model used."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such run folder")
    for name in ("step.csv", "blocks.json", "codes.json"):
        if not (folder / name).is_file():
            raise FileNotFoundError(f"{folder}: no {name}, so the model has not run there")

    path = folder / "codes.json"
    codes = json_object(path)
    numbers = {key: _number(path, codes, key) for key in NUMBER_KEYS}
    ber_key = next((key for key in BER_KEYS if key in codes), BER_KEYS[-1])
    numbers["log10_ber"] = _number(path, codes, ber_key)
    taps_codes = tuple(_code(path, codes.get(key, OPTIONAL_KEYS.get(key)), key) for key in CODE_KEYS)
    trims = codes.get("trim_codes")
    if not isinstance(trims, dict):
        raise ValueError(f"{path}: trim_codes is missing")
    trims = {name: _code(path, trims.get(name), f"trim_codes.{name}") for name in DATA_SLICERS}

    taps, blocks = recorded_taps(codes, folder / "blocks.json")
    return {
        "folder": folder,
        "pulse": pulse_from_step(*load_step(folder / "step.csv"), UI),
        "phase": numbers["cki_phase_s"],
        "codes": taps_codes,
        "taps": taps,
        "noise": numbers["noise_sigma_mv"] * 1e-3,
        "jitter": numbers["jitter_rms_ps"] * 1e-12,
        "offsets": eye_offsets(blocks, trims),
        "log10_ber": numbers["log10_ber"],
    }


def scan(run, steps=STEPS):
    """Margin scan over one UI centred on the chosen phase, checked against codes.json.

    The data slicers are joined as in the model, by run.join_data_slicers.
    """
    shifts = UI * (np.arange(steps + 1) / steps - 0.5)
    slicers = [margin_scan(run["pulse"], UI, run["phase"], run["codes"], run["taps"], run["noise"],
                           run["jitter"], shifts, offset=offset) for offset in run["offsets"].values()]
    log10_ber, heights = join_data_slicers([each.log10_ber for each in slicers],
                                           [each.heights for each in slicers])
    result = MarginScan(shifts=shifts, log10_ber=log10_ber, heights=heights)

    # The centre must repeat the model's own figure, or the three files do not belong together.
    centre = result.log10_ber[np.argmin(np.abs(shifts))]
    if not math.isclose(centre, run["log10_ber"], rel_tol=1e-9, abs_tol=1e-9):
        raise ValueError(f"{run['folder']}: log10 BER at the chosen phase is {centre:.6g} here "
                         f"but {run['log10_ber']:.6g} in codes.json")
    return result


def clip(log10_ber, floor=FLOOR):
    """Values held at floor, and a mask of those that were below it."""
    log10_ber = np.asarray(log10_ber, dtype=float)
    below = log10_ber < floor
    return np.where(below, floor, log10_ber), below


def label(folder):
    folder = pathlib.Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def plot(run, result, out, name=None):
    x = result.shifts / UI
    shown, below = clip(result.log10_ber)
    figure, (bathtub, margin) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=80, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})

    # bathtub
    bathtub.plot(x, shown, color="C0")
    bathtub.plot(x[below], shown[below], color="C0", lw=3, solid_capstyle="butt")
    bathtub.axhline(math.log10(TARGET_BER), color="C3", lw=0.8, ls="--", label=f"BER {TARGET_BER:.0e}")
    bathtub.legend(fontsize=8, loc="upper center")
    bathtub.set_ylim(FLOOR - 2, 0.5)
    bathtub.set_ylabel("log10 BER")
    bathtub.text(0.5, 0.1, f"below {FLOOR:.0f} drawn at {FLOOR:.0f} (thick), "
                 f"{run['log10_ber']:.0f} at the chosen phase",
                 transform=bathtub.transAxes, ha="center", fontsize=8, backgroundcolor="white")

    # margin scan
    margin.plot(x, result.heights * 1e3, color="C1")
    margin.axhline(0, color="0.5", lw=0.6)
    margin.set_ylabel(f"eye height at {TARGET_BER:.0e} (mV)", fontsize=9)
    margin.set_xlabel("sampling phase from the chosen phase (UI)")

    for axis in (bathtub, margin):
        axis.axvline(0, color="0.5", lw=0.6, ls=":")
        axis.grid(alpha=0.3)
    codes = ", ".join(str(code) for code in run["codes"][:run["taps"].count])
    bathtub.set_title(f"Bathtub from the model, run {name or label(run['folder'])}\n"
                      f"codes {codes}, phase {run['phase'] * 1e12:.0f} ps, "
                      f"noise {run['noise'] * 1e3:.2f} mV rms, jitter {run['jitter'] * 1e12:.2f} ps rms",
                      fontsize=9)
    figure.tight_layout()
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_margin",
                                     description="bathtub and margin scan of a blocks run, from the model")
    parser.add_argument("run", help="run folder with step.csv, blocks.json and codes.json")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help=f"PNG to write (default {DEFAULT_OUT})")
    parser.add_argument("--run-name", help="name of the run in the title (default: the folder)")
    args = parser.parse_args(argv)

    try:
        run = load_run(args.run)
        result = scan(run)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_margin: {error}", file=sys.stderr)
        return 1
    plot(run, result, args.out, args.run_name)
    print(f"plot_margin: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
