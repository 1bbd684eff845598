#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctle_scan.py  --  CTLE sizing scan on the three-tap crossing spread
# ----------------------------------------------------------------------------
"""CTLE sizes against the crossing spread that the three-tap edge rule leaves.

The pulse comes from an AC run, so it misses the summer's large-signal
behaviour and the slicers' kickback, which only the lane sees. The tap LSBs
are assumed, and the taps' settled shares at the edge sample are assumed too
unless --blocks names a block figures file of the lane bench to take them from.
LSBs and shares are printed before the first row, and the shares are written in
every row.
"""
import argparse
import concurrent.futures
import csv
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches import check_kit, fixture, run_deck  # noqa: E402
from benches.lane import parse_figures  # noqa: E402
from model.dfe import Taps  # noqa: E402
from model.eye import crossing_spread  # noqa: E402
from model.phase import choose_phase  # noqa: E402
from model.prbs import prbs  # noqa: E402
from model.run import load_blocks  # noqa: E402

UI              = 625e-12
DRIVER_SWING    = 0.8       # V differential, open circuit, for a +1 symbol
DRIVER_EDGE     = fixture.DATA_EDGE
FREQ_STEP       = 8e6       # 125 ns record
FREQ_STOP       = 10.24e9
GRID_PER_UI     = 64
RECORD_UI       = 160

DEAD_ZONE       = 32
ADAPT_UI        = 131072
NOISE_SIGMA     = 1.8e-3    # slicer 1.5 mV and front end 1 mV rms
TAP1_LSB        = 2e-3
TAP2_LSB        = 1e-3
TAP3_LSB        = 0.5e-3    # assumed, not a measured LSB
TAP1_AT_EDGE    = 0.9       # the blocks row's floor, not a measured share
TAP2_AT_EDGE    = 1.0       # assumed settled
TAP3_AT_EDGE    = 1.0       # assumed settled
SHARE_KEYS      = ("tap1_at_edge_pct", "tap2_at_edge_pct", "tap3_at_edge_pct")
CODE_LIMIT      = 63



class ScanError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _set_geometry(line, **values):
    for key, value in values.items():
        line, count = re.subn(rf"\b{key}=[0-9.]+u", f"{key}={value:.3f}u", line, count=1)
        if count != 1:
            raise ScanError(f"no {key}= on line: {line}")
    return line


def ctle_variant(text, rs_length, cs_side, load_length):
    """CTLE subcircuit text with Rs length, Cs side and load length replaced (um)."""
    changed = {"XRS": 0, "XCS": 0, "XRLP": 0, "XRLN": 0}
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name == "XRS":
            line = _set_geometry(line, l=rs_length)
        elif name == "XCS":
            line = _set_geometry(line, w=cs_side, l=cs_side)
        elif name in ("XRLP", "XRLN"):
            line = _set_geometry(line, l=load_length)
        if name in changed:
            changed[name] += 1
        lines.append(line)
    missing = [name for name, count in changed.items() if count != 1]
    if missing:
        raise ScanError(f"ctle.spice: expected one of each of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def slice_without_deserialiser(text):
    """rx_slice text without the deserialiser, which adds nothing to an AC run."""
    lines, skipping, found = [], False, False
    for line in text.splitlines():
        if line.startswith("XDES"):
            skipping = found = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        lines.append(line)
    if not found:
        raise ScanError("rx_slice.spice: no XDES instance")
    return "\n".join(lines) + "\n"


def slice_ports(text):
    """Port names of the rx_slice subcircuit, in order."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "rx_slice":
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise ScanError("rx_slice.spice: no .subckt rx_slice line")


def slice_instance(ports):
    nodes = ["0" if port.upper() == "VSS" else port.lower() for port in ports]
    return "Xslice " + " ".join(nodes) + " rx_slice"


def scan_deck(ports, rs_width, rs_length, load_width, load_length):
    lines = ["* CTLE scan, AC from the far-end driver to the summer output",
             ".include header.spice",
             ".include cells.spice",
             ".include rx_slice_ac.spice",
             ".include channel.spice",
             "",
             "* ---- supplies and static controls",
             "Vdd vdd 0 {vdd}",
             f"Iref 0 iref {fixture.IREF:.3e}",
             "Vcal cal 0 0",
             "Vrstn rstn 0 0"]
    levels = fixture.code_levels({})
    lines += [f"V{node} {node} 0 {{{'vdd' if level else 0}}}" for node, level in levels.items()]
    tied = {"vdd", "iref", "cal", "rstn", "padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "0"}
    loose = [node for node in slice_instance(ports).split()[1:-1]
             if node not in tied and node not in levels
             and not re.fullmatch(r"d_\d|e_\d|ck200|sump|sumn", node)]
    if loose:
        raise ScanError(f"rx_slice ports with no source in the scan deck: {', '.join(loose)}")
    lines += ["", "* ---- driver, far pads, channel",
              f"Vdrvp drvp 0 dc {fixture.DRIVER_CM} ac 0.5",
              f"Vdrvn drvn 0 dc {fixture.DRIVER_CM} ac 0.5 180",
              "Rdrvp drvp farp 50", "Rdrvn drvn farn 50",
              "Cfarp farp 0 200f", "Cfarn farn 0 200f",
              "Xchp farp padp channel", "Xchn farn padn channel",
              "", "* ---- clocks held, one slicer of each pair latched"]
    for name, level in (("ckip", "{vdd}"), ("ckin", "0"), ("ckqp", "{vdd}"), ("ckqn", "0")):
        lines += [f"V{name} {name}_s 0 {level}", f"R{name} {name}_s {name} 50"]
    lines += ["", "* ---- resistor probes at the scanned sizes",
              "Vprs prs 0 1", f"XPRS prs 0 0 rppd w={rs_width:.3f}u l={rs_length:.3f}u b=0 m=1",
              "Vprl prl 0 1", f"XPRL prl 0 0 rppd w={load_width:.3f}u l={load_length:.3f}u b=0 m=1",
              "", "* ---- slice", slice_instance(ports), "",
              ".control",
              "op",
              "let rs_ohm = 1/abs(i(Vprs))",
              "let load_ohm = 1/abs(i(Vprl))",
              "let ctle_cm = (v(xslice.ctp)+v(xslice.ctn))/2",
              "let summer_cm = (v(sump)+v(sumn))/2",
              "let head1 = @n.xslice.xctle.xmt1.nsg13_lv_nmos[vds] - @n.xslice.xctle.xmt1.nsg13_lv_nmos[vdss]",
              "let head2 = @n.xslice.xctle.xmt2.nsg13_lv_nmos[vds] - @n.xslice.xctle.xmt2.nsg13_lv_nmos[vdss]",
              "let ctle_headroom = min(head1, head2)",
              "let pair_gm = @n.xslice.xctle.xm1.nsg13_lv_nmos[gm]",
              "echo \"rs_ohm = $&rs_ohm\"",
              "echo \"load_ohm = $&load_ohm\"",
              "echo \"ctle_cm_v = $&ctle_cm\"",
              "echo \"summer_cm_v = $&summer_cm\"",
              "echo \"ctle_headroom_v = $&ctle_headroom\"",
              "echo \"pair_gm_s = $&pair_gm\"",
              f"ac lin {int(round(FREQ_STOP / FREQ_STEP)) + 1} 0 {FREQ_STOP:.6g}",
              "set wr_singlescale",
              "wrdata ac.dat v(sump)-v(sumn) v(xslice.ctp)-v(xslice.ctn) v(xslice.rxp)-v(xslice.rxn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def _geometry(text, name):
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            width = re.search(r"\bw=([0-9.]+)u", line)
            length = re.search(r"\bl=([0-9.]+)u", line)
            if width and length:
                return float(width.group(1)), float(length.group(1))
    raise ScanError(f"ctle.spice: no geometry on {name}")


# ----------------------------------------------------------------------------
# AC response to pulse response
# ----------------------------------------------------------------------------

def read_ac(path, columns=3):
    """Frequencies and complex responses from a wrdata file with one scale column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ScanError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ScanError(f"{path}: {error}") from None
    if data.shape[1] != 1 + 2 * columns or data.shape[0] < 16:
        raise ScanError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected 1 + {2 * columns} columns")
    f = data[:, 0]
    if f[0] != 0 or np.any(np.diff(f) <= 0) or not np.allclose(np.diff(f), f[1]):
        raise ScanError(f"{path}: frequencies must be a uniform grid from 0")
    responses = [data[:, 1 + 2 * n] + 1j * data[:, 2 + 2 * n] for n in range(columns)]
    return f, responses


def pulse_from_response(f, h, ui=UI, swing=DRIVER_SWING, edge=DRIVER_EDGE, grid_per_ui=GRID_PER_UI):
    """Pulse response to one driver bit of swing (V) with linear edges of edge (s).

    h is sampled on a uniform grid from DC; above its last frequency it is taken as 0.
    The bit starts rising at t = 0.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 16 or f[0] != 0:
        raise ValueError("f and h must be equal 1-D arrays from DC")
    step = f[1] - f[0]
    dt = ui / grid_per_ui
    points = int(round(1.0 / (step * dt)))
    bins = np.fft.rfftfreq(points, dt)
    if bins[-1] < f[-1]:
        raise ValueError("grid too coarse for the response")

    # trapezoidal bit: width ui between 50 % points, linear edges
    spectrum = np.zeros(bins.size, dtype=complex)
    inside = bins <= f[-1] + step / 2
    spectrum[inside] = np.interp(bins[inside], f, h.real) + 1j * np.interp(bins[inside], f, h.imag)
    shape = ui * np.sinc(bins * ui) * np.sinc(bins * edge) * np.exp(-1j * np.pi * bins * (ui + edge))
    p = np.fft.irfft(spectrum * shape * swing, n=points) / dt
    t = dt * np.arange(points)
    return t, p


# ----------------------------------------------------------------------------
# Taps of the scan
# ----------------------------------------------------------------------------

def scan_taps(blocks_path=None):
    """Taps of the scan, the settled shares taken from a block figures file when one is given.

    A share over 100 % is overshoot and counts as 1, as in the model's run.
    """
    shares = (TAP1_AT_EDGE, TAP2_AT_EDGE, TAP3_AT_EDGE)
    if blocks_path is not None:
        blocks = load_blocks(blocks_path, SHARE_KEYS)
        shares = tuple(min(blocks[key] / 100, 1.0) for key in SHARE_KEYS)
    return Taps(TAP1_LSB, TAP2_LSB, shares[0], CODE_LIMIT, tap2_edge_fraction=shares[1],
                tap3_lsb=TAP3_LSB, tap3_edge_fraction=shares[2])


def describe_taps(taps, blocks_path=None):
    source = f"from {blocks_path}" if blocks_path else "assumed"
    return (f"taps: LSBs {taps.tap1_lsb * 1e3:g} / {taps.tap2_lsb * 1e3:g} / {taps.tap3_lsb * 1e3:g} mV "
            f"(assumed), settled shares at the edge sample {taps.tap1_edge_fraction:.3g} / "
            f"{taps.tap2_edge_fraction:.3g} / {taps.tap3_edge_fraction:.3g} ({source})")


# ----------------------------------------------------------------------------
# One candidate
# ----------------------------------------------------------------------------

def evaluate(pulse, taps=None, adapt_ui=ADAPT_UI, record_end=None):
    """Adapt, choose the phase, and measure the crossing spread on one pulse.

    spread_lane_ui takes the cursors up to record_end only, where the transistor part of the
    lane's step record ends.
    """
    taps = taps or scan_taps()
    scan = choose_phase(pulse, UI, taps, prbs(7, adapt_ui), DEAD_ZONE, noise_sigma=NOISE_SIGMA, seed=1)
    record = scan.records[scan.index]
    codes = (record.tap1_code, record.tap2_code, record.tap3_code)
    t, p = pulse
    main = float(np.interp(scan.phase, t, p))
    short = t < (record_end or t[-1] + UI)
    return {
        "tap1_at_edge": taps.tap1_edge_fraction,
        "tap2_at_edge": taps.tap2_edge_fraction,
        "tap3_at_edge": taps.tap3_edge_fraction,
        "tap1_code": codes[0],
        "tap2_code": codes[1],
        "tap3_code": codes[2],
        "saturated": int(record.tap1_saturated or record.tap2_saturated or record.tap3_saturated),
        "main_mv": main * 1e3,
        "eye_mv": float(scan.heights[scan.index]) * 1e3,
        "spread_prbs7_ui": crossing_spread(pulse, UI, scan.phase, codes, taps, prbs(7)),
        "spread_all_ui": crossing_spread(pulse, UI, scan.phase, codes, taps),
        "spread_lane_ui": crossing_spread((t[short], p[short]), UI, scan.phase, codes, taps),
    }


def gains(f, h, points=(0.0, 400e6, 800e6)):
    return [20 * np.log10(abs(np.interp(point, f, h.real) + 1j * np.interp(point, f, h.imag)))
            for point in points]


def run_candidate(out, taps, corner, rs_length, cs_side, load_length):
    name = f"{corner}_rs{rs_length:g}_cs{cs_side:g}_rl{load_length:g}"
    folder = out / name
    run_deck.prepare(folder, corner)
    ctle_text = (ROOT / "spice" / "ctle.spice").read_text()
    variant = ctle_variant(ctle_text, rs_length, cs_side, load_length)
    cells = run_deck.cells().replace(ctle_text, variant)
    if variant not in cells:
        raise ScanError("ctle.spice not found in the leaf blocks")
    (folder / "cells.spice").write_text(cells)
    slice_text = (ROOT / "spice" / "rx_slice.spice").read_text()
    (folder / "rx_slice_ac.spice").write_text(slice_without_deserialiser(slice_text))
    shutil.copy(ROOT / "channel" / "channel.spice", folder / "channel.spice")
    rs_width, _ = _geometry(ctle_text, "XRS")
    load_width, _ = _geometry(ctle_text, "XRLP")
    ports = slice_ports(slice_text)
    (folder / "scan.sp").write_text(scan_deck(ports, rs_width, rs_length, load_width, load_length))

    env = dict(os.environ, PDK=check_kit.KIT)
    result = subprocess.run(["ngspice", "-b", "scan.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b|no such vector", log, re.I):
        raise ScanError(f"ngspice failed in {folder}")
    figures = parse_figures(result.stdout)
    for key in ("rs_ohm", "load_ohm", "ctle_cm_v", "summer_cm_v", "ctle_headroom_v"):
        if key not in figures:
            raise ScanError(f"{folder}: {key} not printed")

    f, (summer, ctle, line) = read_ac(folder / "ac.dat")
    ctle_gain = gains(f, ctle / line)
    t, p = pulse_from_response(f, summer)
    keep = t < RECORD_UI * UI
    row = {"corner": corner, "rs_l_um": rs_length, "cs_side_um": cs_side, "load_l_um": load_length,
           "rs_ohm": figures["rs_ohm"], "load_ohm": figures["load_ohm"],
           "ctle_dc_db": ctle_gain[0], "ctle_400m_db": ctle_gain[1], "ctle_800m_db": ctle_gain[2],
           "ctle_cm_v": figures["ctle_cm_v"], "summer_cm_v": figures["summer_cm_v"],
           "headroom_mv": figures["ctle_headroom_v"] * 1e3}
    delay = fixture.channel_delay(ROOT / "channel" / "channel.spice")
    row.update(evaluate((t[keep], p[keep]), taps, record_end=delay + fixture.STEP_TAIL_UI * UI))
    return row


# ----------------------------------------------------------------------------

COLUMNS = ["corner", "rs_l_um", "cs_side_um", "load_l_um", "rs_ohm", "load_ohm", "ctle_dc_db",
           "ctle_400m_db", "ctle_800m_db", "ctle_cm_v", "summer_cm_v", "headroom_mv", "main_mv",
           "eye_mv", "tap1_at_edge", "tap2_at_edge", "tap3_at_edge", "tap1_code", "tap2_code", "tap3_code",
           "saturated", "spread_prbs7_ui", "spread_lane_ui", "spread_all_ui"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(run_deck.CORNERS))
    parser.add_argument("--rs", nargs="+", type=float, required=True, help="Rs lengths, um")
    parser.add_argument("--cs", nargs="+", type=float, required=True, help="Cs sides, um")
    parser.add_argument("--load", nargs="+", type=float, required=True, help="load lengths, um")
    parser.add_argument("--blocks", help="block figures JSON of the lane bench, for the taps' settled shares")
    parser.add_argument("--out", default=str(ROOT / "build" / "ctle" / "scan"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        taps = scan_taps(args.blocks)
    except (OSError, KeyError, ValueError) as error:
        print(f"ctle_scan.py: {error}", file=sys.stderr)
        return 1
    print(describe_taps(taps, args.blocks), flush=True)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = list(itertools.product(args.corner, args.rs, args.cs, args.load))
    table = out / "scan.csv"
    fresh = not table.exists()
    if not fresh and table.read_text().splitlines()[:1] != [",".join(COLUMNS)]:
        print(f"ctle_scan.py: {table} holds other columns, so name a new --out", file=sys.stderr)
        return 1
    failed = 0
    with table.open("a", newline="") as handle, \
            concurrent.futures.ProcessPoolExecutor(max(1, args.jobs)) as pool:
        writer = csv.DictWriter(handle, COLUMNS)
        if fresh:
            writer.writeheader()
        futures = {pool.submit(run_candidate, out, taps, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                row = future.result()
            except (ScanError, ValueError, measure.MeasureError) as error:
                print(f"{futures[future]}: {error}", file=sys.stderr)
                failed += 1
                continue
            writer.writerow(row)
            handle.flush()
            print("  ".join(f"{key}={row[key]:.4g}" if isinstance(row[key], float) else f"{key}={row[key]}"
                            for key in COLUMNS), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
