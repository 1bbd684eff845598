#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit_channel.py  --  vector fit of the board trace for SPICE
# ----------------------------------------------------------------------------
import argparse
import pathlib
import sys
import warnings

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

import pulse_check
from touchstone_file import F_FIT, TOUCHSTONE, Z_REF, TouchstoneError, load_touchstone

HERE = pathlib.Path(__file__).resolve().parent
NETLIST = HERE / "channel.spice"

# ----------------------------------------------------------------------------
# Fit settings
# ----------------------------------------------------------------------------
FIT_STEPS = (10e6, 20e6)       # sample spacings, 10 MHz is every second 5 MHz point
THROUGH_WEIGHTS = (1.0, 3.0)   # scale on S21 and S12 while the poles are placed
POLE_SETS = ((3, 6), (3, 7), (3, 8))   # real poles, conjugate pairs
DELAY_BAND = (1e9, 4e9)        # phase slope taken here, where |S21| is still well above the fit error
DELAY_MARGIN = 0.985           # keep the removed delay ahead of the dispersive front
STATE_C = 1e-12                # state capacitors, keep node voltages near the input wave

# order grown from the data, when no setting of the table passes
GROWN_PAIRS = (8, 16, 24, 32, 48, 64, 96)   # conjugate pairs, tried in turn
GROWN_REAL = 3
GROWN_WEIGHT = 3.0
GROWN_STEP = 10e6
GROWN_ITERATIONS = 20          # with linear starting poles, enough up to 195 poles
S22_ERROR_MAX = 0.03           # the table's fit of board_trace.s2p reaches 0.022
ERROR_BAND = 5e9               # band of the printed fit errors and of S22_ERROR_MAX
ECHO_AHEAD_MAX = 0.01          # of the S21 impulse peak, ahead of the main path
ECHO_LEAD = 0.5e-9             # how far ahead of the removed delay an echo counts
SIGMA_TARGET = 0.999           # singular values above 1 are pulled down to this
PASSIVE_ITERATIONS = 20


def bulk_delay(network, band=DELAY_BAND):
    """Delay of the straight line through the unwrapped S21 phase in band."""
    f = network.f
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    keep = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(keep) < 3:
        raise ValueError("too few points to take the delay from")
    slope = np.polyfit(2 * np.pi * f[keep], phase[keep], 1)[0]
    return -slope * DELAY_MARGIN


def decimation(network, spacing):
    return max(1, int(round(spacing / (network.f[1] - network.f[0]))))


def delay_removed(network, td, step, f_max=F_FIT):
    keep = network.f <= f_max
    f = network.f[keep][::step]
    s = network.s[keep][::step].copy()
    advance = np.exp(2j * np.pi * f * td)
    s[:, 1, 0] *= advance
    s[:, 0, 1] *= advance
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z_REF)


def settings():
    """Fit settings in the order tried, the first whose netlist passes the pulse check wins."""
    for weight in THROUGH_WEIGHTS:
        for spacing in FIT_STEPS:
            for real, pairs in POLE_SETS:
                yield weight, spacing, real, pairs


def fit(network, td, weight, spacing, real, pairs):
    """Vector fit at one setting, None unless it is stable and passive."""
    # skrf weights each response by its own norm, so a through path that falls to -22 dB
    # by 1.6 GHz can lose the poles to the reflections. Scaling S21 and S12 up for the fit
    # and their residues back down after gives the through path more say.
    target = delay_removed(network, td, decimation(network, spacing))
    target.s[:, 1, 0] *= weight
    target.s[:, 0, 1] *= weight
    fitted = VectorFitting(target)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitted.vector_fit(n_poles_real=real, n_poles_cmplx=pairs, init_pole_spacing="log")

        # S12 and S21 are entries 1 and 2 of skrf's row-major response order
        for index in (1, 2):
            fitted.residues[index] /= weight
            fitted.constant_coeff[index] /= weight
            fitted.proportional_coeff[index] /= weight

        if not fitted.is_passive():
            fitted.passivity_enforce(f_max=2 * F_FIT)
        passive = fitted.is_passive()
    if passive and np.all(fitted.poles.real < 0):
        return fitted
    return None


# ----------------------------------------------------------------------------
# Order grown from the data
# ----------------------------------------------------------------------------
def grown_fit(network, td, pairs, real=GROWN_REAL):
    """Fit with no constant term and a free DC point, None unless stable and passive."""
    # Holding the DC point on the constant term (skrf's enforce_dc) ties the constant to one
    # sample, and a long trace whose reflections ripple every few tens of MHz is then missed
    # across the whole band. Without a constant term the model is passive at infinity.
    target = delay_removed(network, td, decimation(network, GROWN_STEP))
    target.s[:, 1, 0] *= GROWN_WEIGHT
    target.s[:, 0, 1] *= GROWN_WEIGHT
    fitted = VectorFitting(target)
    fitted.max_iterations = GROWN_ITERATIONS
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitted.vector_fit(n_poles_real=real, n_poles_cmplx=pairs, init_pole_spacing="lin",
                          fit_constant=False, enforce_dc=False)
        for index in (1, 2):
            fitted.residues[index] /= GROWN_WEIGHT
        if not np.all(fitted.poles.real < 0):
            return None
        if not enforce_passivity(fitted, target.f):
            return None
    return fitted


def pole_basis(poles, f):
    """Real least-squares basis at j2 pi f, one column a real pole and two a conjugate pair."""
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            upper, lower = 1 / (s - pole), 1 / (s - np.conj(pole))
            columns += [upper + lower, 1j * (upper - lower)]
    return np.hstack(columns)


def residues_from(poles, values):
    residues = []
    k = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(values[k]))
            k += 1
        else:
            residues.append(complex(values[k], values[k + 1]))
            k += 2
    return np.array(residues)


def check_grid(fitted, f_fit):
    """Fit samples to twice the band, the gap below the first sample and beyond every pole."""
    step = f_fit[1] - f_fit[0]
    top = max(2 * F_FIT, 10 * np.max(np.abs(fitted.poles)) / (2 * np.pi))
    return np.concatenate([
        np.arange(0.0, 2 * F_FIT + step / 2, step),
        np.geomspace(1e3, step, 40),
        np.geomspace(2 * F_FIT, top, 200),
    ])


def enforce_passivity(fitted, f_fit):
    """Residue perturbation until skrf's passivity test finds no band above 1."""
    # skrf's passivity_enforce samples 200 points from DC, which step over violations
    # between DC and the first fitted sample, where the series-resistance DC point of a
    # trace leaves no margin. The bands of the passivity test are sampled here instead.
    grid = check_grid(fitted, f_fit)
    for _ in range(PASSIVE_ITERATIONS):
        bands = fitted.passivity_test()
        if len(bands) == 0:
            return True
        spans = [np.linspace(low, high if np.isfinite(high) else 2 * low + 1e9, 50)
                 for low, high in bands]
        f = np.unique(np.concatenate([grid] + spans))
        u, sigma, vh = np.linalg.svd(model_response(fitted, f, 0.0))
        excess = np.where(sigma > SIGMA_TARGET, sigma - SIGMA_TARGET, 0.0)
        violation = np.matmul(u * excess[:, None, :], vh)
        basis = pole_basis(fitted.poles, f)
        lhs = np.vstack([basis.real, basis.imag])
        rhs = np.column_stack([np.concatenate([violation[:, i, j].real, violation[:, i, j].imag])
                               for i in range(2) for j in range(2)])
        correction = np.linalg.lstsq(lhs, rhs, rcond=None)[0]
        for index in range(4):
            fitted.residues[index] = (fitted.residues[index]
                                      - residues_from(fitted.poles, correction[:, index]))
    return len(fitted.passivity_test()) == 0


def echo_ahead(network, td, lead=ECHO_LEAD):
    """Largest S21 impulse sample more than lead ahead of the removed delay, with its lead."""
    f = network.f
    through = network.s[:, 1, 0] * np.exp(2j * np.pi * f * td)
    impulse = np.fft.irfft(through, 2 * (len(f) - 1))
    period = 1 / (f[1] - f[0])
    t = np.arange(len(impulse)) * period / len(impulse)
    t = np.where(t >= period / 2, t - period, t)
    ahead = t < -lead
    k = int(np.argmax(np.abs(np.where(ahead, impulse, 0.0))))
    return abs(impulse[k]) / np.max(np.abs(impulse)), -t[k]


# ----------------------------------------------------------------------------
# Model response, same state-space form as the netlist
# ----------------------------------------------------------------------------
def model_response(fitted, f, td):
    """S-matrix of the written subcircuit, delay line at port 1 included."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    response = np.zeros((len(s), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            index = 2 * i + j
            total = np.full(len(s), fitted.constant_coeff[index], dtype=complex)
            for pole, residue in zip(fitted.poles, fitted.residues[index]):
                total += residue / (s - pole)
                if pole.imag != 0:
                    total += np.conj(residue) / (s - np.conj(pole))
            response[:, i, j] = total
    line = np.exp(-s * td)
    response[:, 0, 0] *= line ** 2
    response[:, 1, 0] *= line
    response[:, 0, 1] *= line
    return response


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def number(value):
    return f"{value: .9e}"


def card(name, *fields):
    nodes = " ".join(f"{field:<7}" for field in fields[:-1])
    return f"{name:<11}{nodes} {fields[-1]}"


def port_block(port, node):
    """Thevenin port: V(t) = 2 b, and a = V(node) - b on a 1 ohm sense node."""
    return [
        card(f"Rport{port}", node, f"t{port}", f"{Z_REF:g}"),
        card(f"Ewave{port}", f"t{port}", "0", f"b{port}", "0", "2"),
        card(f"Ginc{port}", "0", f"a{port}", node, f"b{port}", "1"),
        card(f"Rinc{port}", f"a{port}", "0", "1"),
        card(f"Rref{port}", f"b{port}", "0", "1"),
    ]


def state_block(pole, index, port):
    """States scaled by |p|, so each one follows the incident wave at DC."""
    sigma, omega = -pole.real, pole.imag
    g_loss = number(sigma * STATE_C)
    g_in = number(abs(pole) * STATE_C)
    if omega == 0:
        name = f"x{index}_{port}"
        return [
            card(f"Cx{index}_{port}", name, "0", f"{STATE_C:g}"),
            card(f"Gx{index}_{port}", name, "0", name, "0", g_loss),
            card(f"Gu{index}_{port}", "0", name, f"a{port}", "0", g_in),
        ]
    real, imag = f"xr{index}_{port}", f"xi{index}_{port}"
    g_rot = number(omega * STATE_C)
    return [
        card(f"Cxr{index}_{port}", real, "0", f"{STATE_C:g}"),
        card(f"Gxr{index}_{port}", real, "0", real, "0", g_loss),
        card(f"Grot{index}_{port}", real, "0", imag, "0", g_rot),
        card(f"Gu{index}_{port}", "0", real, f"a{port}", "0", g_in),
        card(f"Cxi{index}_{port}", imag, "0", f"{STATE_C:g}"),
        card(f"Gxi{index}_{port}", imag, "0", imag, "0", g_loss),
        card(f"Gbk{index}_{port}", "0", imag, real, "0", g_rot),
    ]


def output_block(fitted, i):
    lines = []
    out = f"b{i + 1}"
    for j in range(2):
        index = 2 * i + j
        constant = fitted.constant_coeff[index]
        if constant != 0:
            lines.append(card(f"Gd{i + 1}{j + 1}", "0", out, f"a{j + 1}", "0", number(constant)))
        for k, (pole, residue) in enumerate(zip(fitted.poles, fitted.residues[index]), 1):
            scale = 1 / abs(pole)
            tag = f"{k}_{i + 1}{j + 1}"
            if pole.imag == 0:
                lines.append(card(f"Gr{tag}", "0", out, f"x{k}_{j + 1}", "0",
                                  number(residue.real * scale)))
            else:
                lines.append(card(f"Grr{tag}", "0", out, f"xr{k}_{j + 1}", "0",
                                  number(2 * residue.real * scale)))
                lines.append(card(f"Gri{tag}", "0", out, f"xi{k}_{j + 1}", "0",
                                  number(-2 * residue.imag * scale)))
    return lines


def rule(title):
    bar = "* " + "-" * 75
    return [bar, f"* {title}", bar]


def model_order(fitted):
    return int(np.sum(np.where(fitted.poles.imag == 0, 1, 2)))


def netlist(fitted, td, source_name, grown=False):
    poles = fitted.poles
    order = model_order(fitted)
    lines = rule("channel.spice  --  fitted board trace, one side") + [
        f"* Generated by fit_channel.py from {source_name}. Do not edit by hand.",
        f"* Rational fit of order {order} below {F_FIT / 1e9:.0f} GHz with the bulk delay",
        f"* of {td * 1e12:.1f} ps removed, carried by T1 at port A. Port B faces the",
        "* receiver, so its reflection S22 keeps its own timing.",
    ]
    if grown:
        lines.append("* Order grown from the data, with no constant term and the DC point free.")
    lines += [
        "",
        ".subckt channel A B",
        card("T1", "A", "0", "near", "0", f"z0={Z_REF:g} td={td * 1e12:.3f}p rel=10"),
        "",
    ]
    for i, node in ((1, "near"), (2, "B")):
        lines += rule(f"Port {i}") + port_block(i, node) + output_block(fitted, i - 1) + [""]
    for port in (1, 2):
        lines += rule(f"States driven by port {port}")
        for k, pole in enumerate(poles, 1):
            lines += state_block(pole, k, port)
        lines.append("")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Fits in the order tried
# ----------------------------------------------------------------------------
def table_fits(network, td):
    for weight, spacing, real, pairs in settings():
        label = (f"weight {weight:g}, {spacing / 1e6:.0f} MHz spacing, "
                 f"{real} real poles and {pairs} pairs")
        yield label, weight, spacing, fit(network, td, weight, spacing, real, pairs)


def grown_fits(network, td):
    for pairs in GROWN_PAIRS:
        label = f"grown order, {GROWN_REAL} real poles and {pairs} pairs"
        yield label, GROWN_WEIGHT, GROWN_STEP, grown_fit(network, td, pairs)


def fit_error(fitted, network, td):
    band = network.f <= ERROR_BAND
    return np.abs(model_response(fitted, network.f[band], td) - network.s[band]).max(axis=0)


def first_passing(network, td, fits, folder, source_name, grown=False):
    """First fit whose netlist passes the pulse check, the fits checked and the last miss."""
    candidate = folder / "fitted.spice"
    tried = 0
    miss = None
    for label, weight, spacing, fitted in fits:
        if fitted is None:
            miss = f"{label}: not stable and passive"
            print(f"fit_channel.py: {miss}", file=sys.stderr)
            continue
        error = fit_error(fitted, network, td)
        if grown and error[1, 1] > S22_ERROR_MAX:
            miss = (f"{label}: S22 misses the file by up to {error[1, 1]:.3f}, "
                    f"limit {S22_ERROR_MAX}")
            print(f"fit_channel.py: {miss}", file=sys.stderr)
            continue
        tried += 1
        text = netlist(fitted, td, source_name, grown)
        candidate.write_text(text)
        figures = pulse_check.compare(network, candidate, folder)
        missed = pulse_check.misses(figures)
        if not missed:
            return (fitted, weight, spacing, text, figures, error), tried, None
        miss = f"{label}: {'; '.join(missed)}"
        print(f"fit_channel.py: {miss}", file=sys.stderr)
    return None, tried, miss


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--touchstone", default=str(TOUCHSTONE))
    parser.add_argument("--out", default=str(NETLIST))
    parser.add_argument("--run-dir", default=str(pulse_check.RUN_DIR))
    args = parser.parse_args()

    try:
        network = load_touchstone(args.touchstone)
    except (FileNotFoundError, TouchstoneError) as error:
        print(f"fit_channel.py: {error}", file=sys.stderr)
        return 2
    td = bulk_delay(network)
    source_name = pathlib.Path(args.touchstone).name

    # Every netlist is checked in the run folder first, so a fit that misses the
    # limits never replaces a good one.
    folder = pathlib.Path(args.run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    result, tried, miss = first_passing(network, td, table_fits(network, td), folder, source_name)

    # A larger order cannot follow an echo ahead of the main path, so the growth is skipped.
    cause = None
    if result is None:
        echo, lead = echo_ahead(network, td)
        if echo > ECHO_AHEAD_MAX:
            cause = (f"S21 holds an echo of {100 * echo:.1f} % of its impulse peak "
                     f"{lead * 1e9:.2f} ns ahead of the bulk delay, which no causal fit can follow")
        else:
            result, grown_tried, grown_miss = first_passing(network, td, grown_fits(network, td),
                                                            folder, source_name, grown=True)
            tried += grown_tried
            cause = f"the last fit tried misses ({grown_miss or miss})"
    if result is None:
        print(f"fit_channel.py: no fit of {args.touchstone} passes the pulse check "
              f"({tried} stable and passive fits tried), {args.out} is not written",
              file=sys.stderr)
        print(f"fit_channel.py: {args.touchstone}: {cause}", file=sys.stderr)
        return 1

    fitted, weight, spacing, text, figures, error = result
    print(f"delay_ps = {td * 1e12:.1f}")
    print(f"poles = {model_order(fitted)}")
    print(f"through_weight = {weight:g}")
    print(f"fit_step_mhz = {spacing / 1e6:.0f}")
    print(f"s21_error_max = {error[1, 0]:.5f}")
    print(f"s22_error_max = {error[1, 1]:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
