#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit.py    Model parameters of one corner from block runs
# ---------------------------------------------------------------------------
"""Fits the model's parameters to the block benches of the corner at hand.

Command line, inside a command bench of signoff:
    fit.py OUT.json [--blocks all|dc]

'all' runs every block that the model reads. 'dc' runs those that move a
bitstream mean at a DC input (OTA gain and offsets, the resonator's g, the
comparator offset), for the modulator bench. The decks run one at a time,
because signoff gives a command bench one core. The parameter file names
the run that gave each value.
"""

import argparse
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "analysis"))

import blocks  # noqa: E402
import spectrum  # noqa: E402

FS_HZ = 2.5e6
FULL_SCALE_V = 0.6
SETTLE_TIME_S = 185e-9
POINTS = 65536
BAND_HZ = 20e3

# Nominal capacitors per side; the corner's cmim scale is measured
CAPACITORS_F = {"cs1": 1e-12, "ci1": 4e-12, "cg": 6.7e-15, "cs2": 0.5e-12,
                "cdac2": 0.25e-12, "ci2": 1e-12}

# Feedback factors that ota_settle used to turn its settling time into GBW
BETA = {"stage1": 4 / (4 + 1 + 0.0067), "stage2": 1 / (1 + 0.5 + 0.25)}

SWITCH_TONE_HZ = 19531.25
# The static transfer stands for the slow tones, given at the band's first
# kilohertz so that the model interpolates towards the 19.53 kHz record.
STATIC_TONE_HZ = 976.5625
AMPLITUDE_V = 0.3

BENCHES = {"all": ("ota_ac", "ota_settle", "ota_noise", "resonator", "comparator",
                   "switch", "switch_static", "capacitor"),
           "dc": ("ota_ac", "resonator", "comparator", "capacitor")}

CAPACITOR_DECK = """levelgate model fit: Cs1 at the corner
* four cmim units of one side of Cs1
xc1 top 0 cap_cmim w=12.86u l=12.86u
xc2 top 0 cap_cmim w=12.86u l=12.86u
xc3 top 0 cap_cmim w=12.86u l=12.86u
xc4 top 0 cap_cmim w=12.86u l=12.86u
vac top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let cs1_pf = abs(imag(i(vac))) / (2 * pi * 1e6) * 1e12
echo "cs1_pf = $&cs1_pf"
.endc
.end
"""


class FitError(RuntimeError):
    """Block figures that give no parameter."""


def flicker_in_band(density_1k_v, points=POINTS, fs=FS_HZ, band=BAND_HZ):
    """rms of a 1/f density over the band, from the record's lowest bin."""
    lowest = fs / points
    return density_1k_v * math.sqrt(1e3 * math.log(band / lowest))


def switch_distortion(folder_switch, folder_static):
    """HD2 and HD3 of the sampled record and of the static transfer."""
    record = spectrum.read_record(os.path.join(folder_switch, "switch_samples.txt"))
    high = spectrum.harmonic_levels_db(record, (2, 3))
    inputs, outputs = spectrum.read_static_transfer(os.path.join(folder_static, "switch_static.txt"))
    tone = spectrum.static_tone(inputs, outputs, AMPLITUDE_V)
    low = spectrum.harmonic_levels_db(tone, (2, 3), max_residual=1e-6)
    return {"amplitude_v": AMPLITUDE_V,
            "tones_hz": [STATIC_TONE_HZ, SWITCH_TONE_HZ],
            "hd2_db": [low[0], high[0]],
            "hd3_db": [low[1], high[1]]}


def fit(env, which="all"):
    """Parameter dictionary of the corner, from the benches that which names."""
    top = os.path.join(env["SIGNOFF_DIR"], "fit")
    requests = []
    for bench in BENCHES[which]:
        folder = os.path.join(top, bench)
        if bench == "capacitor":
            text = CAPACITOR_DECK.replace(
                "* four", f".include {env['SIGNOFF_HEADER']}\n* four", 1)
        else:
            text = blocks.deck_text(bench, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        requests.append((bench, text, folder))
    results = dict(zip(BENCHES[which], blocks.run_benches(requests)))

    def figure(bench, name):
        return blocks.one(results[bench][0], name, bench)

    cmim_scale = figure("capacitor", "cs1_pf") * 1e-12 / CAPACITORS_F["cs1"]
    gains = results["ota_ac"][0].get("dc_gain_db", [])
    if not gains:
        raise FitError("ota_ac printed no dc_gain_db")
    gain_db = min(gains)
    corner = env["SIGNOFF_CORNER"]
    params = {
        "corner": corner,
        "fs_hz": FS_HZ,
        "full_scale_v": FULL_SCALE_V,
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "g": figure("resonator", "g_milli") * 1e-3,
        "capacitors_f": {name: value * cmim_scale for name, value in CAPACITORS_F.items()},
        "settle_time_s": SETTLE_TIME_S,
        "comparator_offset_v": figure("comparator", "offset_mv") * 1e-3,
        "sources": {
            "runs": f"block benches at corner {corner} ({', '.join(BENCHES[which])}), "
                    f"through the corner's header and netlist in {top}",
            "gain_db": "lowest dc_gain_db of ota_ac, both stages and held swings",
            "capacitors_f": f"nominal values scaled by Cs1 at the corner over its nominal, {cmim_scale:.4f}",
        },
    }
    for number, stage in ((1, "stage1"), (2, "stage2")):
        params[stage] = {"gain_db": gain_db, "beta": BETA[stage],
                         "offset_v": figure("ota_ac", f"ota{number}_offset_mv") * 1e-3}

    if which == "all":
        slew = figure("ota_settle", "slew_v_per_us")
        white = figure("ota_noise", "white_nv_rthz") * 1e-9
        flicker = flicker_in_band(figure("ota_noise", "flicker_1k_nv_rthz") * 1e-9)
        gbw = {"stage1": figure("ota_settle", "gbw_mhz") * 1e6,
               "stage2": figure("ota_settle", "gbw_mhz_stage2") * 1e6}
        for stage in ("stage1", "stage2"):
            params[stage].update({"gbw_hz": gbw[stage], "slew_v_per_us": slew,
                                  "white_v_per_rthz": white, "flicker_v_band": flicker})
        params["distortion"] = switch_distortion(results["switch"][1],
                                                 results["switch_static"][1])
        params["sources"].update({
            "slew_v_per_us": "ota_settle, stage 1 packet, used for both identical OTAs",
            "noise": "ota_noise .noise of OTA1 on its load (estimate), used for both OTAs; "
                     "flicker integrated from the 1 kHz density over the record's band",
            "distortion": f"switch record at {SWITCH_TONE_HZ} Hz and switch_static transfer "
                          f"placed at {STATIC_TONE_HZ} Hz",
        })
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--blocks", choices=sorted(BENCHES), default="all")
    arguments = parser.parse_args(argv)
    try:
        params = fit(blocks.environment(), arguments.blocks)
    except (blocks.BlockError, FitError, spectrum.RecordError, OSError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w", encoding="ascii") as handle:
        json.dump(params, handle, indent=2)
    return 0


if __name__ == "__main__":
    sys.exit(main())
