#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_channel.py  --  board trace S-parameter model, one side
# ----------------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.media import DefinedGammaZ0

from touchstone_file import TOUCHSTONE, Z_REF, load_touchstone

# ----------------------------------------------------------------------------
# Board and grid
# ----------------------------------------------------------------------------
C0 = 299792458.0
MU0 = 4e-7 * np.pi
RHO_CU = 1.72e-8

F_STEP = 5e6
F_STOP = 40e9
F_LOSS = 800e6
LOSS_DB = 14.0

TRACE_WIDTH = 75e-6            # 3 mil stripline
TRACE_THICKNESS = 17.5e-6      # half-ounce copper
TRACE_Z0 = 50.0
EPS_R = 4.0                    # at F_EPS
TAN_D = 0.025                  # at F_EPS
F_EPS = 1e9
DEBYE_LOW = 1e3                # wideband Debye corner frequencies
DEBYE_HIGH = 1e12
SKIN_SHAPE = 1.4               # return planes and edge crowding over a bare strip

VIA_L = 0.3e-9                 # each half of the barrel
VIA_C = 0.5e-12
CONNECTOR_Z0 = 62.0
CONNECTOR_DELAY = 35e-12
CONNECTOR_C = 0.2e-12
FIRST_SPLIT = 0.4              # share of trace length ahead of the connector
LENGTH_MIN = 0.05              # bracket of the length solver
LENGTH_MAX = 5.0


def frequency_grid():
    count = int(round(F_STOP / F_STEP))
    return skrf.Frequency(F_STEP, F_STOP, count, unit="Hz")


def with_dc_point(network, length):
    """Prepend the exact DC point, where only the trace resistance is left."""
    r = RHO_CU / (TRACE_WIDTH * TRACE_THICKNESS) * length
    through = 2 * Z_REF / (r + 2 * Z_REF)
    reflection = r / (r + 2 * Z_REF)
    dc = np.array([[[reflection, through], [through, reflection]]], dtype=complex)
    frequency = skrf.Frequency.from_f(np.concatenate([[0.0], network.f]), unit="Hz")
    result = skrf.Network(frequency=frequency, s=np.concatenate([dc, network.s]), z0=Z_REF)
    result.name = network.name
    return result


# ----------------------------------------------------------------------------
# Stripline per unit length
# ----------------------------------------------------------------------------
def permittivity(f, tan_d=TAN_D):
    """Wideband Debye (Djordjevic-Sarkar) permittivity, causal by construction."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    w1, w2, wr = 2 * np.pi * DEBYE_LOW, 2 * np.pi * DEBYE_HIGH, 2 * np.pi * F_EPS
    shape_ref = np.log((w2 + 1j * wr) / (w1 + 1j * wr))
    delta = -EPS_R * tan_d / shape_ref.imag
    eps_inf = EPS_R - delta * shape_ref.real
    return eps_inf + delta * np.log((w2 + 1j * w) / (w1 + 1j * w))


def series_impedance(f, width=TRACE_WIDTH, z0=TRACE_Z0):
    """R + jwL with a DC term and a sqrt(jw) skin term per metre."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    r_dc = RHO_CU / (width * TRACE_THICKNESS)
    r_skin = SKIN_SHAPE * np.sqrt(np.pi * MU0 * RHO_CU) / (2 * width)
    l_ext = z0 * np.sqrt(EPS_R) / C0
    return r_dc + (1 + 1j) * r_skin * np.sqrt(f) + 1j * w * l_ext


def shunt_admittance(f, z0=TRACE_Z0, tan_d=TAN_D):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    c_line = np.sqrt(EPS_R) / (C0 * z0)
    return 1j * w * c_line * permittivity(f, tan_d) / EPS_R


def trace(frequency, length, width=TRACE_WIDTH, z0=TRACE_Z0, tan_d=TAN_D):
    z = series_impedance(frequency.f, width, z0)
    y = shunt_admittance(frequency.f, z0, tan_d)
    media = DefinedGammaZ0(frequency, z0_port=Z_REF, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    return media.line(length, unit="m")


# ----------------------------------------------------------------------------
# Discontinuities
# ----------------------------------------------------------------------------
def via(frequency):
    media = DefinedGammaZ0(frequency, z0_port=Z_REF, z0=Z_REF)
    return media.inductor(VIA_L) ** media.shunt_capacitor(VIA_C) ** media.inductor(VIA_L)


def connector(frequency):
    gamma = 1j * 2 * np.pi * frequency.f * np.sqrt(3.0) / C0
    body = DefinedGammaZ0(frequency, z0_port=Z_REF, z0=CONNECTOR_Z0, gamma=gamma)
    length = CONNECTOR_DELAY * C0 / np.sqrt(3.0)
    pad = DefinedGammaZ0(frequency, z0_port=Z_REF, z0=Z_REF)
    return body.line(length, unit="m") ** pad.shunt_capacitor(CONNECTOR_C)


def channel(frequency, length):
    first = trace(frequency, FIRST_SPLIT * length)
    second = trace(frequency, (1 - FIRST_SPLIT) * length)
    network = via(frequency) ** first ** connector(frequency) ** second ** via(frequency)
    network.name = "board_trace"
    return network


def loss_db(network, f):
    s21 = network.s[:, 1, 0]
    return -20 * np.log10(np.abs(np.interp(f, network.f, s21.real)
                                 + 1j * np.interp(f, network.f, s21.imag)))


def solve_length(target_db=LOSS_DB, f=F_LOSS):
    """Trace length (m) that puts |S21| target_db down at f, vias and connector included."""
    probe = skrf.Frequency(f, f, 1, unit="Hz")
    lengths = (LENGTH_MIN, LENGTH_MAX)
    reach = [loss_db(channel(probe, length), f) for length in lengths]
    if not reach[0] < target_db < reach[1]:
        raise ValueError(f"a loss of {target_db} dB at {f / 1e6:.0f} MHz lies outside "
                         f"{reach[0]:.2f} to {reach[1]:.2f} dB, the reach of "
                         f"{lengths[0] * 1e3:.0f} to {lengths[1] * 1e3:.0f} mm of trace")
    return brentq(lambda length: loss_db(channel(probe, length), f) - target_db,
                  *lengths, xtol=1e-7)


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------
def write_touchstone(network, path, length):
    lines = [
        "! board_trace.s2p",
        "! Generated by make_channel.py. Do not edit by hand.",
        "! One side of the board trace, single-ended, 50 ohm reference.",
        f"! Stripline {length * 1e3:.1f} mm, two vias, one connector.",
        f"! |S21| loss at {F_LOSS / 1e6:.0f} MHz: {loss_db(network, F_LOSS):.3f} dB",
        "# HZ S RI R 50",
    ]
    s = network.s
    for k, f in enumerate(network.f):
        values = (s[k, 0, 0], s[k, 1, 0], s[k, 0, 1], s[k, 1, 1])
        text = " ".join(f"{v.real:.7e} {v.imag:.7e}" for v in values)
        lines.append(f"{f:.0f} {text}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(TOUCHSTONE))
    parser.add_argument("--loss", type=float, default=LOSS_DB, metavar="DB",
                        help=f"|S21| loss at {F_LOSS / 1e6:.0f} MHz (default {LOSS_DB})")
    args = parser.parse_args(argv)

    try:
        length = solve_length(args.loss)
    except ValueError as error:
        print(f"make_channel.py: {error}", file=sys.stderr)
        return 2
    network = with_dc_point(channel(frequency_grid(), length), length)
    write_touchstone(network, args.out, length)

    check = load_touchstone(args.out)
    for f in (200e6, 800e6, 1600e6):
        print(f"loss_{f / 1e6:.0f}mhz_db = {loss_db(check, f):.3f}")
    print(f"trace_length_mm = {length * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
