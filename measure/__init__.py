# ----------------------------------------------------------------------------
# __init__.py  --  lane measurements on ngspice waveforms and bits
# ----------------------------------------------------------------------------
from .error import MeasureError
from .wrdata import read_wrdata
from .bits import (lfsr7, prbs7, bits_from_words, levels_to_bits, align, edge_errors)
from .waveform import (crossings, edge_jitter_pp, edge_mean, edge_split, edge_phases,
                       sample, sampled_mean, eye_height, eye_width)
from .power import (drawn_current, energy_pj_per_bit, model_error_pct)

__all__ = [
    "MeasureError",
    "read_wrdata",
    "lfsr7", "prbs7", "bits_from_words", "levels_to_bits", "align", "edge_errors",
    "crossings", "edge_jitter_pp", "edge_mean", "edge_split", "edge_phases",
    "sample", "sampled_mean", "eye_height", "eye_width",
    "drawn_current", "energy_pj_per_bit", "model_error_pct",
]
