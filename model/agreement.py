#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# agreement.py    Model against transistor bitstream means
# ---------------------------------------------------------------------------
"""Compares the fitted model with the transistor modulator at DC inputs.

Command line, as the agreement bench of signoff:
    agreement.py [--dc -0.5,0,0.5] [--cycles 256] [--workers 3]

The transistor modulator runs benches/modulator.sp at each DC input, the
model is fitted to the corner's blocks that move a DC mean, and both are
read over the same cycles from the same reset state. mean_difference is the
largest difference of the two means.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "analysis"))

import bitstream  # noqa: E402
import blocks  # noqa: E402
import fit  # noqa: E402
import levelgate_model as model  # noqa: E402

DCS = (-0.5, 0.0, 0.5)
CYCLES = 256

# The model is run without noise, because ngspice's devices are silent in
# a transient, and without settling, which leaves no residue at DC.
EFFECTS = ("leakage", "offset")

# Reads of the bench ahead of the model's first read. Both start at the
# first clk edge after rst falls, where the latch still holds its preset.
LEADING_READS = 0


def transistor_bits(env, dc, cycles):
    """Reads of the transistor modulator at one DC input."""
    folder = os.path.join(env["SIGNOFF_DIR"], f"modulator_dc_{dc:+.2f}")
    text = blocks.deck_text("modulator", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                            parameters={"dc": dc})
    blocks.run_deck("modulator", text, folder)
    time, columns = bitstream.read_trace(os.path.join(folder, "modulator_trace.txt"))
    bits, _ = bitstream.read_bits(time, columns, float(env["SIGNOFF_VDD"]), cycles)
    return bits


def model_mean(params, dc, cycles):
    """Mean of the model's reads, aligned to the bench's reads."""
    reads = model.simulate([dc] * (cycles - LEADING_READS), params, EFFECTS)
    reads = [1.0] * LEADING_READS + list(reads)
    return sum(reads) / cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dc", default=",".join(f"{dc:g}" for dc in DCS))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args(argv)
    dcs = [float(item) for item in arguments.dc.split(",")]

    try:
        env = blocks.environment()
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            runs = [pool.submit(transistor_bits, env, dc, arguments.cycles) for dc in dcs]
            params = fit.fit(env, "dc", 1)
            bits = [run.result() for run in runs]
    except (blocks.BlockError, fit.FitError, bitstream.TraceError, OSError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1

    differences = []
    for dc, stream in zip(dcs, bits):
        circuit = float(stream.mean())
        predicted = model_mean(params, dc, arguments.cycles)
        differences.append(abs(circuit - predicted))
        print(f"dc {dc:+.2f}: transistors {circuit:+.6f}, model {predicted:+.6f}, "
              f"first reads {' '.join('+' if bit > 0 else '-' for bit in stream[:8])}")
    print(f"g_fitted = {params['g']:.5g}")
    print(f"comparator_offset_mv = {params['comparator_offset_v'] * 1e3:.3f}")
    print(f"mean_difference = {max(differences):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
