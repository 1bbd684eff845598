# ---------------------------------------------------------------
# stand_in.py  --  a bench deck on stand-in cells
# ---------------------------------------------------------------
import pathlib
import shutil

from benches.lane import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_deck(folder, cases, deck, cells="cells.spice", changes=()):
    """Figures of benches/DECK run on the stand-in cells of CASES, each change replacing text."""
    text = (cases / cells).read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (folder / "cells.spice").write_text(text)
    shutil.copy(cases / "header.spice", folder / "header.spice")
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    figures, _ = ngspice(folder, deck)
    return figures
