#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# modulator.py    Whole modulator at a DC input against its model
# ---------------------------------------------------------------------------
"""Runs the transistor modulator at one DC input and the model beside it.

Command line, as the modulator bench of signoff:
    modulator.py [--dc DC] [--rst-delay T] [--cycles 256]

The DC input comes from SIGNOFF_DC unless --dc is given, and SIGNOFF_RST_DELAY
(seconds) moves the fall of rst for the reset-phase cases. One transient of
benches/modulator.sp gives the bitstream mean, the supply power and the
dout timing. The model is then fitted to the corner's blocks that move a DC
mean and read over the same cycles from the same reset state, and
mean_difference is the difference of the two means. The transient's own
Newton iterations and timepoints are printed as its cost.
"""

import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "analysis"))

import bitstream  # noqa: E402
import blocks  # noqa: E402
import fit  # noqa: E402
import levelgate_model as model  # noqa: E402

CYCLES = 256
PERIOD_S = 400e-9
TRAN = ".tran 20n "
STOP = "109.35u"
STOP_S = 109.35e-6

# ngspice's devices are silent in a transient and a DC input leaves no
# settling residue, so the model runs with these effects alone.
EFFECTS = ("leakage", "offset")

COUNTS = {"Total iterations": "newton_iterations", "Transient timepoints": "timepoints"}
COUNT_LINE = re.compile(r"^\s*(Total iterations|Transient timepoints)\s*=\s*(\d+)\s*$")


class BenchError(RuntimeError):
    """A modulator run that gives no figure."""


def transient_counts(log_text):
    """Newton iterations and timepoints that the deck's rusage printed, once each."""
    counts = {}
    for line in log_text.splitlines():
        match = COUNT_LINE.match(line)
        if match:
            name = COUNTS[match.group(1)]
            if name in counts:
                raise BenchError(f"the log prints '{match.group(1)}' twice")
            counts[name] = int(match.group(2))
    missing = [name for name in COUNTS.values() if name not in counts]
    if missing:
        raise BenchError(f"the log prints no {', '.join(missing)}")
    return counts


def delay_seconds(text):
    """The rst delay in seconds (a number or a number with n), zero if unset."""
    if not text:
        return 0.0
    scale = 1e-9 if text.strip().lower().endswith("n") else 1.0
    try:
        value = float(text.strip().lower().rstrip("n")) * scale
    except ValueError as error:
        raise BenchError(f"the rst delay '{text}' is not a time") from error
    if not math.isfinite(value) or not 0 <= value < 400e-9 * 2:
        raise BenchError(f"the rst delay {value} s lies outside two clock periods")
    return value


def input_level(text):
    """The DC input in full scales, from --dc or SIGNOFF_DC."""
    if text is None:
        raise BenchError("no DC input: give --dc or run as signoff's modulator bench")
    try:
        dc = float(text)
    except ValueError as error:
        raise BenchError(f"the DC input '{text}' is not a number") from error
    if not math.isfinite(dc) or abs(dc) >= 1:
        raise BenchError(f"the DC input {dc} lies outside full scale")
    return dc


def run_transistors(env, dc, rst_delay, cycles):
    """(bitstream figures, counts) of benches/modulator.sp at the corner."""
    folder = os.path.join(env["SIGNOFF_DIR"], "modulator")
    # a later release needs the run longer by the clocks that it skips
    stop = STOP_S + math.ceil(rst_delay / PERIOD_S) * PERIOD_S
    text = blocks.deck_text("modulator", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                            parameters={"dc": dc, "rst_delay": rst_delay},
                            replace={f"{TRAN}{STOP}": f"{TRAN}{stop * 1e6:.2f}u"})
    if f"{TRAN}{stop * 1e6:.2f}u" not in text:
        raise BenchError(f"benches/modulator.sp has no '{TRAN}{STOP}' line")
    _, folder = blocks.run_deck("modulator", text, folder)
    with open(os.path.join(folder, "modulator.log"), encoding="ascii", errors="replace") as log:
        counts = transient_counts(log.read())
    trace = os.path.join(folder, "modulator_trace.txt")
    figures = bitstream.bitstream_figures(trace, dc, float(env["SIGNOFF_VDD"]), cycles)
    return figures, counts


def model_mean(params, dc, cycles):
    """Mean of the model's reads from v0, as the transistors are read."""
    return float(model.simulate([dc] * cycles, params, EFFECTS).mean())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dc", default=os.environ.get("SIGNOFF_DC"))
    parser.add_argument("--rst-delay", default=os.environ.get("SIGNOFF_RST_DELAY"))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args(argv)

    try:
        dc = input_level(arguments.dc)
        rst_delay = delay_seconds(arguments.rst_delay)
        env = blocks.environment()
        (bits, mean, error, power, margin), counts = run_transistors(env, dc, rst_delay,
                                                                     arguments.cycles)
        params = fit.fit(env, "dc")
        predicted = model_mean(params, dc, arguments.cycles)
    except (BenchError, blocks.BlockError, fit.FitError, bitstream.TraceError,
            model.ParameterError, OSError) as failure:
        print(f"modulator.py: {failure}", file=sys.stderr)
        return 1

    reads = " ".join("+" if bit > 0 else "-" for bit in bits[:8])
    print(f"dc {dc:+.4f}: transistors {mean:+.6f}, model {predicted:+.6f}, first reads {reads}")
    print(f"bitstream_mean = {mean:.6f}")
    print(f"mean_error = {error:.6f}")
    print(f"power_mw = {power:.4f}")
    print(f"dout_margin_ns = {margin:.2f}")
    print(f"model_mean = {predicted:.6f}")
    print(f"mean_difference = {abs(mean - predicted):.6f}")
    print(f"g_fitted = {params['g']:.5g}")
    print(f"comparator_offset_mv = {params['comparator_offset_v'] * 1e3:.3f}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
