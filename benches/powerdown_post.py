"""Power-down current from the powerdown bench's supply currents."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, mean_current, read_wrdata

# after the package and the bypass capacitors have settled from the operating point
START, STOP = 100e-9, 300e-9


def main():
    waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "powerdown.txt")
    supply = -sum(mean_current(waves[name], START, STOP) for name in ("i(vsupply_a)", "i(vsupply_tx)"))
    iref = mean_current(waves["i(vmeter_iref)"], START, STOP)
    print(f"idd_ua = {1e6 * (supply + iref):.6g}")
    print(f"supply_ua = {1e6 * supply:.6g}")
    print(f"iref_ua = {1e6 * iref:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"Error: powerdown_post: {error}")
