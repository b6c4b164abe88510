#!/usr/bin/env python3
"""Generates the datasheet's plots: DNL and INL against code, the transfer curve, the FFT."""
import argparse
import io
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from paced_ladder import measure  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402  (installed with matplotlib)

SIZE = (6.4, 4.0)     # inches at 100 dpi: 640 x 400 px
DPI = 100


class InputError(Exception):
    pass


def read_table(path, columns):
    """The numeric columns of a CSV file whose first line is the header `columns` (in any order)."""
    try:
        with open(path) as fh:
            lines = [ln.strip() for ln in fh if ln.strip() and not ln.lstrip().startswith("#")]
    except OSError as e:
        raise InputError("%s: %s" % (path, e.strerror))
    if not lines:
        raise InputError("%s: empty file" % path)
    head = [h.strip().lower() for h in lines[0].split(",")]
    if sorted(head) != sorted(columns):
        raise InputError("%s: header %r, expected the columns %s" % (path, lines[0], ",".join(columns)))
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split(",")
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            vals = None
        if vals is None or len(vals) != len(head) or not all(np.isfinite(vals)):
            raise InputError("%s: line %d not %d numbers: %r" % (path, i, len(head), ln))
        rows.append(vals)
    if len(rows) < 2:
        raise InputError("%s: fewer than two data rows" % path)
    a = np.array(rows)
    return {c: a[:, head.index(c)] for c in columns}


def read_codes(path):
    """One whole code (0..1023) a line."""
    try:
        with open(path) as fh:
            lines = [ln.strip() for ln in fh if ln.strip() and not ln.lstrip().startswith("#")]
    except OSError as e:
        raise InputError("%s: %s" % (path, e.strerror))
    codes = []
    for i, ln in enumerate(lines, start=1):
        try:
            c = float(ln)
        except ValueError:
            raise InputError("%s: line %d is not a code: %r" % (path, i, ln))
        if not (np.isfinite(c) and c == int(c) and 0 <= c < measure.NCODES):
            raise InputError("%s: line %d is not a code in 0..%d: %r" % (path, i, measure.NCODES - 1, ln))
        codes.append(int(c))
    if len(codes) < 64:
        raise InputError("%s: %d codes, too short a record" % (path, len(codes)))
    return np.array(codes)


def figure(run, nrows=1):
    fig, axes = plt.subplots(nrows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    fig.text(0.01, 0.01, "run: " + run, fontsize=7, color="0.35", ha="left", va="bottom")
    return fig, axes[:, 0]


def save(fig, out, name):
    """Writes the figure as a PNG of 64 colours: a few lines on white need no more, and the file
    stays a few tens of kB."""
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path = os.path.join(out, name)
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png")
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=64)
    img.save(path, optimize=True)
    print("wrote", path)


def plot_dnl(corners, out, run):
    """DNL and INL against code, one trace per corner."""
    fig, (ax_d, ax_i) = figure(run, 2)
    for name, t in corners:
        ax_d.plot(t["code"], t["dnl"], lw=0.6, label=name)
        ax_i.plot(t["code"], t["inl"], lw=0.6, label=name)
    ax_d.set_ylabel("DNL (LSB)")
    ax_i.set_ylabel("INL (LSB)")
    ax_i.set_xlabel("code")
    ax_i.set_xlim(0, measure.NCODES - 1)
    for ax in (ax_d, ax_i):
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
    ax_d.legend(fontsize=7, ncol=min(len(corners), 6), loc="upper right")
    ax_d.set_title("DNL and INL against code", fontsize=9)
    save(fig, out, "dnl_inl.png")


def plot_transfer(t, out, run):
    fig, (ax,) = figure(run)
    order = np.argsort(t["vin"], kind="stable")
    ax.step(t["vin"][order], t["code"][order], where="post", lw=0.8)
    ax.set_xlabel("VINP - VINN (V)")
    ax.set_ylabel("output code")
    ax.set_ylim(-20, measure.NCODES + 20)
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=8)
    ax.set_title("Transfer curve", fontsize=9)
    save(fig, out, "transfer.png")


def plot_fft(codes, out, run):
    """Spectrum in dBFS (a full-scale sine, 512 codes peak, is 0 dBFS), no window: coherent record."""
    n = codes.size
    sndr, k = measure.sndr_db(codes)
    spec = np.abs(np.fft.rfft(codes - np.mean(codes))) * 2.0 / n
    spec[0] = spec[1:].min()        # DC removed; keep the log axis finite
    dbfs = 20 * np.log10(np.maximum(spec, 1e-12) / (measure.NCODES / 2))
    fig, (ax,) = figure(run)
    f = np.arange(spec.size) / n    # in units of the sample rate
    ax.plot(f, dbfs, lw=0.5)
    ax.set_xlim(0, 0.5)
    ax.set_ylim(-140, 5)           # an ideal record has bins near zero; clip them
    ax.set_xlabel("frequency / fs")
    ax.set_ylabel("dBFS")
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=8)
    ax.set_title("FFT of %d samples, tone in bin %d (%.1f dBFS): SNDR %.2f dB"
                 % (n, k, dbfs[k], sndr), fontsize=9)
    save(fig, out, "fft.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Generates the datasheet's plots.")
    ap.add_argument("--dnl", action="append", default=[], metavar="CORNER=FILE.csv")
    ap.add_argument("--transfer", metavar="FILE.csv")
    ap.add_argument("--fft", metavar="FILE.txt")
    ap.add_argument("--out", required=True, metavar="DIR")
    ap.add_argument("--run", required=True, metavar="TEXT", help="which run made the data")
    a = ap.parse_args(argv)
    if not (a.dnl or a.transfer or a.fft):
        ap.error("nothing to plot: give --dnl, --transfer or --fft")
    try:
        # read and check every input before writing any plot
        corners = []
        for spec in a.dnl:
            name, sep, path = spec.partition("=")
            if not sep or not name or not path:
                raise InputError("--dnl %r: expected CORNER=FILE" % spec)
            corners.append((name, read_table(path, ["code", "dnl", "inl"])))
        transfer = read_table(a.transfer, ["vin", "code"]) if a.transfer else None
        codes = read_codes(a.fft) if a.fft else None
        if codes is not None and np.ptp(codes) == 0:
            raise InputError("%s: a constant record has no tone" % a.fft)
        os.makedirs(a.out, exist_ok=True)
        if corners:
            plot_dnl(corners, a.out, a.run)
        if transfer is not None:
            plot_transfer(transfer, a.out, a.run)
        if codes is not None:
            plot_fft(codes, a.out, a.run)
    except (InputError, ValueError) as e:
        print("datasheet_plots: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
