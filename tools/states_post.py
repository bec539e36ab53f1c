"""Worst of an OTA bench's figures over the six switch states of its integrator, read from the deck's log.

    python3 tools/states_post.py [LOG]

LOG is a file in $SIGNOFF_DIR, run.log unless given. The deck prints each figure once a state, as
FIGURE_SLOT_HALF, and a margin only where its measurement held; every figure that any state printed must
be there for all six states, and its least value is printed under the figure's own name."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

STATES = [f"{slot}_{half}" for slot in ("int", "sample", "hold") for half in ("cm1", "cm2")]
FIGURES = ("gain_db", "pm_deg", "cm_pm_deg")


class StateError(Exception):
    pass


def worst(values, figure):
    """Least value of a figure over every state; values maps a printed name to its text."""
    found = []
    for state in STATES:
        name = f"{figure}_{state}"
        if name not in values:
            raise StateError(f"no {name}")
        try:
            value = float(values[name])
        except ValueError:
            raise StateError(f"{name} = {values[name]} is not a number") from None
        if not math.isfinite(value):
            raise StateError(f"{name} = {values[name]} is not finite")
        found.append(value)
    return min(found)


def worst_figures(values):
    """The worst of each figure that the log gives for any state."""
    present = [figure for figure in FIGURES if any(f"{figure}_{state}" in values for state in STATES)]
    if not present:
        raise StateError("no figure of any switch state")
    return {figure: worst(values, figure) for figure in present}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR not set")
        return 1
    log = Path(folder) / (sys.argv[1] if len(sys.argv) > 1 else "run.log")
    try:
        figures = worst_figures(spice.read_log(log))
    except (StateError, spice.SpiceError) as error:
        print(f"error: {log}: {error}")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
