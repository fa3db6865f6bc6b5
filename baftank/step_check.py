# =============================================================================
# step_check.py
# Steady frequency at the common step against half of it
# =============================================================================

import sys

from baftank import measure, spice, steady

CODES = (0, 63)
LIMIT_PCT = 0.05


def frequencies(folder, step, tag):
    return {code: figures["frequency"] for code, figures in steady.tank(folder, CODES, tag, step).items()}


def bench(folder):
    common = spice.STEP
    full = frequencies(folder, common, "full")
    half = frequencies(folder, common / 2, "half")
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


def main():
    return measure.run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
