#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sndr.py    Model SNDR of one corner, fitted to its blocks
# ---------------------------------------------------------------------------
"""Fits the model at the corner that signoff hands over and prints its SNDR.

Command line, as the model bench of signoff:
    sndr.py [--tones 1000,...] [--points 131072]

sndr_db is the worst of the tones at -6 dBFS with every effect on. The
same run prints the loop without the resonator, the in-band distortion of
the sampler at each tone and the noise estimates, so that the budget's
cases are on record beside the figure.
"""

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import fit  # noqa: E402
import levelgate_model as model  # noqa: E402

TONES_HZ = (1000.0, 3000.0, 7000.0, 13000.0, 19000.0)
POINTS = 131072
DBFS = -6.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tones", default=",".join(f"{tone:g}" for tone in TONES_HZ))
    parser.add_argument("--points", type=int, default=POINTS)
    arguments = parser.parse_args(argv)
    tones = [float(item) for item in arguments.tones.split(",")]

    try:
        env = blocks.environment()
        params = fit.fit(env, "all")
    except (blocks.BlockError, fit.FitError, fit.spectrum.RecordError, OSError) as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1
    path = os.path.join(env["SIGNOFF_DIR"], "params.json")
    with open(path, "w", encoding="ascii") as handle:
        json.dump(params, handle, indent=2)

    effects = model.EFFECTS
    worst, figures = model.worst_sndr(params, effects, None, DBFS, tones, arguments.points)
    flat, _ = model.worst_sndr(params, effects, 0.0, DBFS, tones, arguments.points)
    ideal, _ = model.worst_sndr(params, (), None, DBFS, tones, arguments.points)

    print(f"model of corner {params['corner']}, parameters in {path}")
    for tone, value in figures:
        print(f"tone {tone:.1f} Hz: {value:.2f} dB, "
              f"{model.distortion_line(params, tone).split(': ', 1)[1]}")
    print("noise figures are estimates from .noise and kT/C")
    print(f"sndr_ideal_db = {ideal:.2f}")
    print(f"sndr_no_resonator_db = {flat:.2f}")
    print(f"g_fitted = {params['g']:.5g}")
    print(f"ota_gain_fitted_db = {params['stage1']['gain_db']:.2f}")
    print(f"flicker_band_uv = {params['stage1']['flicker_v_band'] * 1e6:.2f}")
    print(f"sndr_db = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
