#!/usr/bin/env python3
"""Delay of one starved delay-line stage against DAC current, from ngspice transient sweeps."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# Starving PMOS candidates (width of each of two devices, length) and extra tap loads
STARVE = [(3.0, 0.25), (3.5, 0.18), (4.0, 0.15)]
EXTRA_LOAD_FF = [0.0, 2.0]
CHOSEN = {"starve_w": 3.5, "starve_l": 0.18, "extra_ff": 0.0}
STARVE_COUNT = 2
RATIO = 12.0
CURRENTS_UA = [2, 3, 4, 5, 6, 8, 10, 12, 15, 18, 22]
STAGES = 6
SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}

# Delay range at the typical corner, from a plus or minus 30% spread with two codes to spare
SLOW_END_PS = 178.6
FAST_END_PS = 96.2
DAC_MAX_UA = 16.0
FAST_LINE = 0.7
RANGE_MARGIN = 1.04


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def mos(name, drain, gate, source, bulk, model, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def stage(index, starve_w, starve_l, extra_ff):
    """One line stage with the tap load of the line: next stage, glitch input, comparator dummy, wire."""
    lines = [f".subckt stage{index} vdda vss vsp in out",
             mos("xinvn", "a", "in", "vss", "vss", NFET, 2, 0.15),
             mos("xinvp", "a", "in", "vdda", "vdda", PFET_LVT, 1, 0.35)]
    for k in range(STARVE_COUNT):
        lines.append(mos(f"xstarve{k}", "x", "vsp", "vdda", "vdda", PFET, starve_w, starve_l))
    lines += [mos("xup", "out", "a", "x", "vdda", PFET, 2.5, 0.15),
              mos("xdown", "out", "a", "vss", "vss", NFET, 0.42, 0.15),
              mos("xdummy", "vss", "out", "vss", "vss", NFET, 1, 0.15),
              mos("xglitchn", "tb", "out", "vss", "vss", NFET, 0.42, 0.15),
              mos("xglitchp", "tb", "out", "vdda", "vdda", PFET, 0.42, 0.15),
              f"cwire out vss {1.5 + extra_ff:g}f",
              ".ends"]
    return "\n".join(lines)


def deck(chains, corner, temp, vdd, output):
    lines = ["* starved stage delay sweep",
             f".lib {library()} {corner}",
             f".temp {temp:g}",
             f"vdd vdda 0 {vdd:g}",
             f"vin in 0 pulse(0 {vdd:g} 100p 50p 50p 5n 10n)"]
    saves = []
    for k, (starve_w, starve_l, extra_ff) in enumerate(chains):
        diode_w = round(STARVE_COUNT * starve_w / RATIO, 3)
        lines.append(stage(k, starve_w, starve_l, extra_ff))
        # Ideal reference current: this is a sizing sweep, not a block
        lines.append(f"idac{k} vsp{k} 0 {CURRENTS_UA[0]}u")
        lines.append(mos(f"xdiode{k}", f"vsp{k}", f"vsp{k}", "vdda", "vdda", PFET, diode_w, starve_l))
        previous = "in"
        for s in range(STAGES):
            lines.append(f"x{k}_{s} vdda 0 vsp{k} {previous} t{k}_{s} stage{k}")
            previous = f"t{k}_{s}"
        saves += [f"t{k}_1", f"t{k}_4", f"vsp{k}"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              "foreach current " + " ".join(f"{i}u" for i in CURRENTS_UA)]
    lines += [f" alter idac{k} dc = $current" for k in range(len(chains))]
    lines.append(" tran 1p 5n")
    for k in range(len(chains)):
        # Stages 2 to 4 sit between two like stages
        lines += [f" meas tran first{k} when v(t{k}_1)={vdd / 2:g} rise=1",
                  f" meas tran last{k} when v(t{k}_4)={vdd / 2:g} rise=1",
                  f" let delay{k} = (last{k} - first{k}) / 3 * 1e12",
                  f" let bias{k} = v(vsp{k})[0]",
                  f' echo "row {k} $current $&delay{k} $&bias{k}" >> {output}']
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, temp, vdd):
    chains = [(w, l, extra) for w, l in STARVE for extra in EXTRA_LOAD_FF]
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder, "rows.txt")
        Path(folder, "sweep.cir").write_text(deck(chains, corner, temp, vdd, output))
        done = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder, capture_output=True, text=True)
        if done.returncode or not output.exists():
            sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = []
        for line in output.read_text().splitlines():
            _, k, current, delay, bias = line.split()
            starve_w, starve_l, extra = chains[int(k)]
            delay = float(delay)
            if not 0 < delay < 5000:
                sys.exit(f"no delay measured for chain {k} at {current}")
            rows.append({"starve_w_um": starve_w, "starve_l_um": starve_l, "starve_count": STARVE_COUNT,
                         "diode_w_um": round(STARVE_COUNT * starve_w / RATIO, 3), "extra_load_ff": extra,
                         "i_dac_ua": float(current.rstrip("u")), "vsp_v": round(float(bias), 4),
                         "stage_delay_ps": round(delay, 2)})
    return rows


def build(corner, temp, vdd, out):
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"delay_{corner}_{temp:g}C.csv"
    rows = sweep(corner, temp, vdd)
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by sizing/delay.py at {corner}, {temp:g} C, {vdd:g} V, "
                     f"starving ratio {RATIO:g}. Do not edit.\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def load(path):
    with open(path) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def size(rows):
    """DAC offset N0, unit current and diode width that put codes 2 and 29 on the range ends."""
    chosen = [row for row in rows if float(row["starve_w_um"]) == CHOSEN["starve_w"]
              and float(row["starve_l_um"]) == CHOSEN["starve_l"]
              and float(row["extra_load_ff"]) == CHOSEN["extra_ff"]]
    if not chosen:
        sys.exit("the chosen starving device is not in the table")
    current = np.array([float(row["i_dac_ua"]) for row in chosen])
    delay = np.array([float(row["stage_delay_ps"]) for row in chosen])

    def current_at(target):
        if not delay.min() <= target <= delay.max():
            sys.exit(f"{target} ps is outside the swept delays")
        return float(np.interp(target, delay[::-1], current[::-1]))

    slow, typical, fast = current_at(SLOW_END_PS), current_at(125), current_at(FAST_END_PS)
    spread = fast / slow
    # (N0 + 29) / (N0 + 2) must reach the current spread of the range, with some margin
    n0_max = (29 - 2 * spread) / (spread - 1)
    wanted = RANGE_MARGIN * spread
    n0 = math.floor((29 - 2 * wanted) / (wanted - 1))
    unit = 0.95 * DAC_MAX_UA / (n0 + 31.5)
    # The ratio moves every current alike, so centre codes 2 and 29 on the two ends in log scale
    scale = math.sqrt((n0 + 2) * unit / slow * (n0 + 29) * unit / fast)
    ratio = RATIO * scale
    slope = float(np.interp(slow, current, np.gradient(delay, np.log(current))))
    lsb = FAST_LINE * abs(slope) / (n0 + 2)
    return {"current_spread": spread, "n0_max": n0_max, "n0": n0, "unit_ua": unit,
            "starving_ratio": ratio, "diode_w_um": STARVE_COUNT * CHOSEN["starve_w"] / ratio,
            "code16_ua": (n0 + 16) * unit, "i_125ps_ua": typical / scale,
            "half_lsb_fast_end_ps": lsb / 2, "range_margin_pct": 100 * ((n0 + 29) / (n0 + 2) / spread - 1)}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt", choices=sorted(SUPPLY))
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", type=Path, default=HERE / "tables")
    parser.add_argument("--size", action="store_true")
    args = parser.parse_args()
    if args.size:
        found = size(load(args.out / "delay_tt_27C.csv"))
        print("\n".join(f"{name} = {value:.4g}" for name, value in found.items()))
        return
    vdd = args.vdd if args.vdd is not None else SUPPLY[args.corner]
    print(build(args.corner, args.temp, vdd, args.out))


if __name__ == "__main__":
    main()
