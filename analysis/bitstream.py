#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bitstream.py    Bitstream mean and supply power of a trace
# ---------------------------------------------------------------------------
"""Reads a modulator transient and prints its bitstream figures.

Command line:
    bitstream.py TRACE --dc DC --vdd VDD [--cycles 256]

TRACE is ngspice wrdata output with wr_singlescale and wr_vecnames set, and
the columns time, v(clk), v(rst), v(dout), i(vdd). dout is read at every
rising edge of clk after rst falls. A read between 0.2 vdd and 0.8 vdd is no
bit, so the run gives no figure; so does a trace that is short, garbled or
missing a column.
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
    """Bits (+1, -1) at the first cycles rising clk edges after rst falls."""
    rst_falls = crossings(time, columns["v(rst)"], vdd / 2, rising=False)
    if len(rst_falls) == 0:
        raise TraceError("rst never falls")
    edges = crossings(time, columns["v(clk)"], vdd / 2, rising=True)
    edges = edges[edges > rst_falls[-1]][:cycles]
    if len(edges) < cycles:
        raise TraceError(f"only {len(edges)} of {cycles} clock edges after rst falls")

    levels = np.interp(edges, time, columns["v(dout)"])
    undecided = (levels > LOW_FRACTION * vdd) & (levels < HIGH_FRACTION * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise TraceError(f"{int(undecided.sum())} reads of dout are mid-rail, the first "
                         f"{levels[first]:.3f} V at cycle {first}")
    return np.where(levels >= HIGH_FRACTION * vdd, 1, -1), edges


def supply_power_mw(time, columns, vdd, start, stop):
    """vdd times the mean current drawn from the vdd source over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise TraceError("the power window lies outside the trace")
    grid = np.linspace(start, stop, 20001)
    # ngspice counts a source's current positive into its plus node
    current = -np.interp(grid, time, columns["i(vdd)"])
    mean_current = 0.5 * (current[:-1] + current[1:]).mean()
    return vdd * mean_current * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trace")
    parser.add_argument("--dc", type=float, required=True, help="input, of full scale")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=256)
    arguments = parser.parse_args(argv)

    try:
        if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
            raise TraceError("vdd must be positive")
        time, columns = read_trace(arguments.trace)
        bits, edges = read_bits(time, columns, arguments.vdd, arguments.cycles)
        # the bit read at an edge was decided in the period before it
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        power = supply_power_mw(time, columns, arguments.vdd, edges[0] - period, edges[-1])
    except TraceError as error:
        print(f"bitstream.py: {error}", file=sys.stderr)
        return 2

    mean = bits.mean()
    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error = {abs(mean - arguments.dc):.6f}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
