#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_deck.py  --  run one bench deck at one corner while designing
# ----------------------------------------------------------------------------
"""Run a plain ngspice deck outside signoff, in its own folder under build/dev.

The folder gets a corner header, every leaf block of spice/ (and the channel's
fit when it exists) as cells.spice, and the kit's start-up file, which is what
signoff gives a command bench. Figures are printed as the deck prints them.
"""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import check_kit  # noqa: E402
from benches.lane import BenchError, kit_init  # noqa: E402

MODELS = f"$PDK_ROOT/{check_kit.KIT}/libs.tech/ngspice/models"

CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", vdd=1.2, temp=25),
    "ss": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, temp=125),
    "ff": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.26, temp=-40),
}


def header(corner, mismatch=False, seed=1):
    c = CORNERS[corner]
    models = os.path.expandvars(MODELS)
    mos = c["mos"] + ("_mismatch" if mismatch else "")
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{c['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cells():
    parts = ["* leaf blocks"]
    for path in sorted((ROOT / "spice").glob("*.spice")):
        if path.name != "rx_slice.spice":
            parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def prepare(folder, corner, mismatch=False, seed=1):
    try:
        init = kit_init(os.environ.get("PDK_ROOT"))
    except BenchError as error:
        sys.exit(f"run_deck.py: {error}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, mismatch, seed))
    (folder / "cells.spice").write_text(cells())
    text = init.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    folder = pathlib.Path(args.out or ROOT / "build" / "dev" / f"{deck.stem}-{args.corner}")
    prepare(folder, args.corner, args.mismatch, args.seed)
    shutil.copy(deck, folder / deck.name)
    for extra in ("channel/channel.spice",):
        if (ROOT / extra).exists():
            shutil.copy(ROOT / extra, folder / pathlib.Path(extra).name)

    env = dict(os.environ, PDK=check_kit.KIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    print(result.stdout[-20000:])
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        print(f"ngspice failed, see {folder}/ngspice.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
