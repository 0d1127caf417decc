#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# controller.py    Controller figures of a modulator transient
# ---------------------------------------------------------------------------
"""Reads the modulator run by its controller and prints the controller's figures.

Command line:
    controller.py TRACE --vdd VDD [--cycles 32]

TRACE is ngspice wrdata output with wr_singlescale and wr_vecnames set and
the columns time, v(clk), v(en), v(rst), v(dout), v(dvalid), v(bit). en is
requested at 10 ns. en and rst leave on falling clk edges, dout and dvalid
on rising ones, and each figure counts the edges of its own launch:

    en_cycles            falling edges from the request up to en rising
    rst_cycles           falling edges after en rises up to rst falling
    dvalid_cycles        rising edges after rst falls up to dvalid rising
    register_mismatches  reads of dout at the falling edge after each of the
                         first cycles rising edges after rst falls, that
                         differ from the modulator's bit at that rising edge

A read between 0.2 vdd and 0.8 vdd, a missing edge or a garbled trace gives
no figure.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bitstream import TraceError, crossings, read_trace  # noqa: E402

COLUMNS = ("v(clk)", "v(en)", "v(rst)", "v(dout)", "v(dvalid)", "v(bit)")
REQUEST_S = 10e-9
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


def first(times, what):
    if len(times) == 0:
        raise TraceError(f"{what} never happens")
    return times[0]


def levels(time, wave, at, vdd, name):
    """Logic levels (+1, -1) of wave at the given times."""
    values = np.interp(at, time, wave)
    undecided = (values > LOW_FRACTION * vdd) & (values < HIGH_FRACTION * vdd)
    if np.any(undecided):
        raise TraceError(f"{int(undecided.sum())} reads of {name} are mid-rail")
    return np.where(values >= HIGH_FRACTION * vdd, 1, -1)


def figures(time, columns, vdd, cycles):
    """The controller's figures as a dictionary."""
    half = vdd / 2
    rises = crossings(time, columns["v(clk)"], half, rising=True)
    falls = crossings(time, columns["v(clk)"], half, rising=False)
    en_rise = first(crossings(time, columns["v(en)"], half, rising=True), "en rising")
    rst_fall = first(crossings(time, columns["v(rst)"], half, rising=False), "rst falling")
    dvalid_rise = first(crossings(time, columns["v(dvalid)"], half, rising=True),
                        "dvalid rising")
    if not REQUEST_S < en_rise < rst_fall < dvalid_rise:
        raise TraceError("en, rst and dvalid change in the wrong order")

    def count(edges, start, stop):
        return int(np.count_nonzero((edges > start) & (edges <= stop)))

    # dout is read half a period after the edge that registers it
    registering = rises[rises > rst_fall][:cycles]
    following = np.searchsorted(falls, registering, side="right")
    if len(registering) < cycles or following[-1] >= len(falls):
        raise TraceError(f"the trace ends before the {cycles} reads after rst falls")
    registered = levels(time, columns["v(dout)"], falls[following], vdd, "dout")
    modulator = levels(time, columns["v(bit)"], registering, vdd, "bit")
    return {"en_cycles": count(falls, REQUEST_S, en_rise),
            "rst_cycles": count(falls, en_rise, rst_fall),
            "dvalid_cycles": count(rises, rst_fall, dvalid_rise),
            "register_mismatches": int(np.count_nonzero(registered != modulator))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trace")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=32)
    arguments = parser.parse_args(argv)
    try:
        if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
            raise TraceError("vdd must be a positive number")
        if arguments.cycles < 1:
            raise TraceError("cycles must be at least 1")
        time, columns = read_trace(arguments.trace, COLUMNS)
        values = figures(time, columns, arguments.vdd, arguments.cycles)
    except TraceError as error:
        print(f"controller.py: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
