"""Phase margin of the vmid hold loop against the DC load on vmid, from signoff's values.csv files."""

import argparse
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROW = re.compile(r"vmid_margin_(pushed|drawn)_(\d)ua")
LOADS = [-6, -5, -4, -3, -2, -1, 1, 2, 3, 4, 5, 6]


def read_margins(paths):
    """Margin in degrees by corner and load in uA, drawn positive; every corner must have every load."""
    margins = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                match = ROW.fullmatch(record["row"])
                if not match:
                    continue
                side, amount = match.groups()
                load = int(amount) if side == "drawn" else -int(amount)
                margins.setdefault(record["where"], {})[load] = float(record["value"])
    if not margins:
        raise SystemExit("Error: no vmid_margin rows in " + ", ".join(paths))
    for corner, by_load in margins.items():
        missing = [load for load in LOADS if load not in by_load]
        if missing:
            raise SystemExit(f"Error: {corner} lacks the margin at {missing} uA")
    return margins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="spec/values.csv of a run of the vmid_loop bench")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="vmid hold loop, schematic")
    args = parser.parse_args()

    margins = read_margins(args.values)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    # pushed and drawn apart: the no-load margin is the stability bench's, not this one's
    for number, corner in enumerate(sorted(margins)):
        colour = f"C{number}"
        for side in ([load for load in LOADS if load < 0], [load for load in LOADS if load > 0]):
            axes.plot(side, [margins[corner][load] for load in side], color=colour, marker="o", markersize=3,
                      label=corner if side[0] < 0 else None)
    axes.axhline(60, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("DC load on vmid (uA), drawn positive, pushed negative")
    axes.set_ylabel("phase margin (degrees)")
    axes.set_title(args.title)
    axes.set_ylim(40, 90)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
