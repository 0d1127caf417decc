#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bitstream.py    Bitstream mean and supply power of a trace
# ---------------------------------------------------------------------------
"""Reads a modulator transient and prints its bitstream figures.

Command line:
    bitstream.py TRACE --dc DC --vdd VDD [--cycles 256]

TRACE is ngspice wrdata output with wr_singlescale and wr_vecnames set, and
the columns time, v(clk), v(rst), v(dout), i(vdd). The integrators leave
reset at the first rising edge of clk after rst falls, and the bit that the
DAC feeds back in that cycle (v0, the comparator's preset) is read at the
next rising edge. The reads start there, one a rising edge. A read between
0.2 vdd and 0.8 vdd is no bit, so the run gives no figure; so does a trace
that is short, garbled or missing a column.
"""

import argparse
import math
import sys

import numpy as np

COLUMNS = ("v(clk)", "v(rst)", "v(dout)", "i(vdd)")
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


class TraceError(ValueError):
    """A trace that gives no figure."""


# ---------------------------------------------------------------------------
# Trace
# ---------------------------------------------------------------------------

def read_trace(path, columns=COLUMNS):
    """The named columns of a wrdata file, time first."""
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise TraceError(f"{path} is not a text trace") from error

    missing = [name for name in columns if name not in header]
    if not header or missing:
        raise TraceError(f"{path} lacks the columns {', '.join(missing) or 'all'}")
    try:
        data = np.array([[float(x) for x in line.split()]
                         for line in body.splitlines() if line.strip()])
    except ValueError as error:
        raise TraceError(f"{path} holds a line that is not numbers") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise TraceError(f"{path} has rows of the wrong width or too few rows")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path} has time running backwards")
    return time, {name: data[:, header.index(name)] for name in columns}


def crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read_bits(time, columns, vdd, cycles):
    """Bits (+1, -1) read at the rising clk edges that carry v0 to v(cycles - 1).

    The first rising edge after rst falls releases the integrators and reads
    the preset of the last reset cycle, which no integration saw, so the
    reads start one edge later.
    """
    rst_falls = crossings(time, columns["v(rst)"], vdd / 2, rising=False)
    if len(rst_falls) == 0:
        raise TraceError("rst never falls")
    edges = crossings(time, columns["v(clk)"], vdd / 2, rising=True)
    edges = edges[edges > rst_falls[-1]][1:cycles + 1]
    if len(edges) < cycles:
        raise TraceError(f"only {len(edges)} of {cycles} reads after the release")

    levels = np.interp(edges, time, columns["v(dout)"])
    undecided = (levels > LOW_FRACTION * vdd) & (levels < HIGH_FRACTION * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise TraceError(f"{int(undecided.sum())} reads of dout are mid-rail, the first "
                         f"{levels[first]:.3f} V at read {first}")
    return np.where(levels >= HIGH_FRACTION * vdd, 1, -1), edges


def dout_margin_ns(time, columns, vdd, edges):
    """Least time from a dout edge to a clk rising edge, from the release to the last read.

    The window opens one period before the first read, at the edge that
    releases the integrators.
    """
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    start, stop = edges[0] - period, edges[-1]
    dout = columns["v(dout)"]
    changes = np.concatenate([crossings(time, dout, vdd / 2, rising=True),
                              crossings(time, dout, vdd / 2, rising=False)])
    changes = changes[(changes > start) & (changes <= stop)]
    if len(changes) == 0:
        raise TraceError("dout never changes after the release")
    clock = crossings(time, columns["v(clk)"], vdd / 2, rising=True)
    clock = clock[(clock >= start - period) & (clock <= stop + period)]
    distance = np.abs(changes[:, None] - clock[None, :]).min(axis=1)
    return float(distance.min() * 1e9)


def supply_power_mw(time, columns, vdd, start, stop):
    """vdd times the mean current drawn from the vdd source over [start, stop].

    The current is integrated over the simulator's own timepoints, so that
    the short spikes at the clock edges count in full.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise TraceError("the power window lies outside the trace")
    # ngspice counts a source's current positive into its plus node
    current = -columns["i(vdd)"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return vdd * charge / (stop - start) * 1e3


def bitstream_figures(path, dc, vdd, cycles):
    """(bits, mean, mean error, power in mW, dout margin in ns) of one trace."""
    if not math.isfinite(vdd) or vdd <= 0:
        raise TraceError("vdd must be positive")
    time, columns = read_trace(path)
    bits, edges = read_bits(time, columns, vdd, cycles)
    # the reads cover the cycles from the release to the last read
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    power = supply_power_mw(time, columns, vdd, edges[0] - period, edges[-1])
    margin = dout_margin_ns(time, columns, vdd, edges)
    mean = float(bits.mean())
    return bits, mean, abs(mean - dc), power, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trace")
    parser.add_argument("--dc", type=float, required=True, help="input, of full scale")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=256)
    arguments = parser.parse_args(argv)

    try:
        _, mean, mean_error, power, margin = bitstream_figures(
            arguments.trace, arguments.dc, arguments.vdd, arguments.cycles)
    except TraceError as error:
        print(f"bitstream.py: {error}", file=sys.stderr)
        return 2

    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error = {mean_error:.6f}")
    print(f"power_mw = {power:.4f}")
    print(f"dout_margin_ns = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
