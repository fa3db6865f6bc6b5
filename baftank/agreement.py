# =============================================================================
# agreement.py
# Model frequency against the whole macro at three codes
# =============================================================================

import os
import sys

from baftank import measure, model_params, model_sim, spice
from baftank.measure import MeasureError

CODES = (0, 32, 63)
KICK = 0.3
RUN = 20e-9
WINDOW = 8e-9


def macro_frequency(folder, code):
    """Steady frequency of the whole macro at one code.

    The operating point is taken with the macro running, and the tank is
    kicked to 0.3 V, so that the run skips the wake-up and settles within
    a few tens of nanoseconds.
    """
    lines = spice.corner_preamble() + spice.macro_text().splitlines()
    lines += spice.steady_drive() + spice.code_sources(code)
    lines += ["xvco vdd vss iref pd b0 b1 b2 b3 b4 b5 lo_p lo_n div4 baftank",
              f".ic v(xvco.la)={{vdd+{KICK / 2}}} v(xvco.lb)={{vdd-{KICK / 2}}}",
              # The running operating point failed at ss_cold and code 63 on the
              # divider's output without a starting guess for it.
              ".nodeset v(div4)=0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(xvco.la) v(xvco.lb)", f"tran 2p {RUN:.3e} 0 2p",
              "let vd = v(xvco.la) - v(xvco.lb)", f"wrdata macro_{code}.txt vd", ".endc"]
    spice.run(folder, f"macro_{code}", f"whole macro at code {code}", lines)
    time, wave = measure.read_wrdata(os.path.join(folder, f"macro_{code}.txt"), ["vd"])
    return measure.frequency(time, wave["vd"], RUN - WINDOW, RUN)


def disagreement(model, macro):
    """Worst relative difference in percent over the codes, and its code."""
    if set(model) != set(macro) or not model:
        raise MeasureError("model and macro frequencies cover different codes")
    worst = max(model, key=lambda code: abs(model[code] / macro[code] - 1))
    return 100 * abs(model[worst] / macro[worst] - 1), worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("error: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        model_params.extract(folder)
        model = model_sim.frequencies(folder, os.path.join(folder, "model.params"), CODES)
        macro = {code: macro_frequency(folder, code) for code in CODES}
        for code in CODES:
            print(f"model_f{code}_ghz = {model[code] / 1e9:.5f}")
            print(f"macro_f{code}_ghz = {macro[code] / 1e9:.5f}")
            print(f"agree_code{code}_pct = {100 * (model[code] / macro[code] - 1):.3f}")
        worst, code = disagreement(model, macro)
        print(f"agree_pct = {worst:.3f}")
        print(f"agree_worst_code = {code}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
