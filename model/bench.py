"""Model bench: block simulations, the model, and the transistor pump at 1 mA"""

import functools
import math
import os
import sys

from . import params, sim
from . import loop, pump, regulation


def corner():
    """The corner's conditions, from the variables that sign-off sets."""
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "fclk": float(os.environ["SIGNOFF_FCLK"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "iload": float(os.environ["SIGNOFF_ILOAD"]),
        }
    except (KeyError, ValueError) as error:
        raise sim.SimError(f"corner variable missing or garbled: {error}") from None


def show(name, value):
    if not math.isfinite(value):
        raise sim.SimError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        conditions = corner()

        # Simulate the blocks and the transistor pump side by side, and keep the blocks' parameters
        # The transistor pump and the doubler's phase deck are the two longest runs, so they start first and the
        # path's short decks fill in around them.
        measured, stage_values, path_values = sim.side_by_side([
            functools.partial(pump.transistor_ripple, conditions),
            functools.partial(pump.simulate, conditions),
            functools.partial(regulation.simulate, conditions),
        ])
        values = {**conditions, **path_values, **stage_values}
        path = sim.work_folder() / "params.json"
        params.save(path, values)
        print(f"model: parameters in {path}", flush=True)

        # Evaluate the model at this corner
        p = params.load(path, loop.REQUIRED)
        _, r_mp = loop.operating_point(p, p["vdd"], 1e-3)
        show("beta", regulation.beta(p))
        show("r_mp_full_ohm", r_mp)
        show("rout_full_ohm", pump.output_resistance(p, p["vdd"], 1e-3, r_mp))
        figures = loop.figures(p)
        for name, value in figures.items():
            show(name, value)

        # Compare the ripple at full load with the transistor pump
        show("ripple_tran_mv", 1e3 * measured["ripple"])
        show("vout_tran_v", measured["vout_mean"])
        model_ripple = figures["ripple_model_mv"] / 1e3
        show("ripple_err_pct", 100 * abs(model_ripple - measured["ripple"]) / measured["ripple"])
    except (sim.SimError, params.ParamError, ValueError) as error:
        print(f"model: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
