# =============================================================================
# step_check.py
# Steady frequency at the common step against half of it
# =============================================================================

import os
import sys

from baftank import spice, steady
from baftank.measure import MeasureError

CODES = (0, 63)
LIMIT_PCT = 0.05


def frequencies(folder, step, tag):
    runs = steady.run(folder, CODES, tag, ["v(xvco.la)", "v(xvco.lb)"], {"vd": "v(xvco.la) - v(xvco.lb)"},
                      step=step)
    return {code: steady.tank_figures(time, wave["vd"])["frequency"] for code, (time, wave) in runs.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("error: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    common = spice.STEP
    try:
        full = frequencies(folder, common, "full")
        half = frequencies(folder, common / 2, "half")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for code in CODES:
        error = 100 * (full[code] / half[code] - 1)
        worst = max(worst, abs(error))
        print(f"f_code{code}_ghz = {full[code] / 1e9:.7f}")
        print(f"f_half_code{code}_ghz = {half[code] / 1e9:.7f}")
        print(f"step_error_code{code}_pct = {error:.4f}")
    print(f"step_error_pct = {worst:.4f}")
    print(f"note: {spice.METHOD} steps of {common * 1e12:.0f} ps against {common * 5e11:.0f} ps, "
          f"limit {LIMIT_PCT}% at each code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
