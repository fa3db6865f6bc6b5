# =============================================================================
# agreement.py
# Model frequency against the whole macro at three codes
# =============================================================================

import os
import sys

from baftank import measure, model_params, model_sim, steady
from baftank.measure import MeasureError

CODES = (0, 32, 63)


def disagreement(model, macro):
    """Worst relative difference in percent over the codes, and its code."""
    if set(model) != set(macro) or not model:
        raise MeasureError("model and macro frequencies cover different codes")
    worst = max(model, key=lambda code: abs(model[code] / macro[code] - 1))
    return 100 * abs(model[worst] / macro[worst] - 1), worst


def bench(folder):
    model_params.extract(folder)
    model = model_sim.frequencies(folder, os.path.join(folder, "model.params"), CODES)
    figures = steady.tank(folder, CODES, "macro")
    macro = {code: figures[code]["frequency"] for code in CODES}
    for code in CODES:
        print(f"drift_code{code}_ppm = {figures[code]['drift_ppm']:.3g}")
        print(f"model_f{code}_ghz = {model[code] / 1e9:.5f}")
        print(f"macro_f{code}_ghz = {macro[code] / 1e9:.5f}")
        print(f"agree_code{code}_pct = {100 * (model[code] / macro[code] - 1):.3f}")
    worst, code = disagreement(model, macro)
    print(f"agree_pct = {worst:.3f}")
    print(f"agree_worst_code = {code}")
    drift, code = steady.worst_drift({code: figures[code]["drift_ppm"] for code in CODES})
    print(f"drift_ppm = {drift:.3g}")
    print(f"note: the largest frequency drift is at code {code}")


def main():
    return measure.run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
