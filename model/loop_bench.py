"""The loop bench: the transistor loop at 0.25 FS, started from the model's state.

The model runs from reset at this corner's block parameters to START_FRAMES frames after the hold,
then on to the first frame that runs with bit 0 after a frame with bit 1, since the deck's copy of
the phase generator starts in the last half-slot of such a frame. The proof mass and both
integrators of the deck start there (.ic), with no reset, and the model runs on from the same state,
through the deck's own 0.5 us of that half-slot, for the same window."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

from model import blocks
from model.bench import parameters
from model.design import FRAME, ROOT, design
from model.loop import Loop
from model.measure import MeasureError
from model.spice import SpiceError, assemble, run

START_FRAMES = 200
INPUT = 0.25
LEAD_IN = 0.5e-6
DISCARD, COUNT = 25, 100
DECK = os.path.join(ROOT, "benches", "loop.sp")
# ngspice lowercases the d_cosim line, so the deck names its logic by a lowercase file in the run folder
LOGIC = os.path.join(ROOT, "build", "phasegen_loop.vvp")
LOGIC_NAME = "phasegen_loop.vvp"
START_LINE = re.compile(r"^\.param position0=.*$", re.MULTILINE)
TRAN_LINE = re.compile(r"^\.tran .*$", re.MULTILINE)


def start_state(loop, acceleration):
    trace = loop.run([acceleration] * (START_FRAMES + 64), loop.reset(acceleration))
    for frame in range(START_FRAMES, len(trace.applied)):
        if trace.applied[frame] < 0 < trace.applied[frame - 1]:
            return frame, trace.states[frame]
    raise MeasureError(f"no bit-0 frame after a bit-1 frame in the {len(trace.applied) - START_FRAMES} frames "
                       f"after frame {START_FRAMES}")


def transistor_run(loop, state, header, netlist, workdir, params=None, frames=None):
    """benches/loop.sp from a model state: the mass and both integrators start there (.ic), and params
    sets other .param values of the deck (input, its step); frames shortens the transient."""
    start = (f".param position0={state.mass.position:.9g} velocity0={state.mass.velocity:.9g} "
             f"u1start={loop.parameters.am1.voltage(state.q1):.9g} u2start={loop.parameters.am2.voltage(state.q2):.9g}")
    deck = assemble(DECK, header, netlist)
    deck, found = START_LINE.subn(start, deck)
    if found != 1:
        raise SpiceError(f"{DECK}: expected one '.param position0=' line, found {found}")
    for name, value in (params or {}).items():
        deck, found = re.subn(rf"^(\.param\b.*?\b{name})=\S+", rf"\g<1>={value:.9g}", deck, flags=re.MULTILINE)
        if found != 1:
            raise SpiceError(f"{DECK}: expected one '.param {name}=' line, found {found}")
    if frames is not None:
        deck, found = TRAN_LINE.subn(f".tran 40n {LEAD_IN + frames * FRAME:.9g}", deck)
        if found != 1:
            raise SpiceError(f"{DECK}: expected one .tran line, found {found}")
    place_logic(workdir)
    return run(deck, workdir, "loop")


def place_logic(workdir):
    """the cosimulated phase generator under the lowercase name that benches/phasegen.inc gives"""
    os.makedirs(workdir, exist_ok=True)
    if not os.path.isfile(LOGIC):
        raise SpiceError(f"{LOGIC} is missing: make cosim builds it")
    shutil.copyfile(LOGIC, os.path.join(workdir, LOGIC_NAME))


def main():
    header, netlist, workdir = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and workdir):
        print("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        return 1
    constants = design()
    acceleration = INPUT * constants.full_scale
    try:
        block = blocks.characterise(header, netlist, os.path.join(workdir, "blocks"))
        loop = Loop(parameters(constants, block, float(os.environ.get("SIGNOFF_TEMP", "27"))))
        frame, state = start_state(loop, acceleration)
        p1 = loop.parameters
        v1 = p1.am1.voltage(state.q1)
        v2 = p1.am2.voltage(state.q2)
        model = loop.run([acceleration] * (DISCARD + COUNT), loop.lead_in(state, LEAD_IN, acceleration))
        model_mean = model.mean(DISCARD, COUNT)
        np.savez_compressed(os.path.join(workdir, "model_start.npz"), position=model.position, v1=model.v1,
                            v2=model.v2, bits=model.applied)
        model_bits = os.path.join(workdir, "model_bits.txt")
        with open(model_bits, "w") as out:
            out.write("".join(f"{int(bit)}\n" for bit in model.applied))

        transistor_run(loop, state, header, netlist, workdir)
    except (SpiceError, MeasureError, KeyError, ValueError, ArithmeticError) as error:
        print(f"error: {error}")
        return 1

    post = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "loop_post.py"), "--first-frame", str(LEAD_IN),
                           "--model-u1", f"{v1:.9g}", "--model-u2", f"{v2:.9g}", "--model-bits", model_bits],
                          cwd=ROOT, stdout=subprocess.PIPE, text=True, env={**os.environ, "SIGNOFF_DIR": workdir})
    print(post.stdout, end="")
    means = re.findall(r"^mean = (\S+)$", post.stdout, re.MULTILINE)
    if post.returncode != 0 or len(means) != 1:
        print("error: the loop's figures could not be read")
        return 1

    print(f"start_frame = {frame}")
    print(f"start_position = {state.mass.position:.5f}")
    print(f"start_u1_v = {v1:.4f}")
    print(f"start_u2_v = {v2:.4f}")
    print(f"model_mean = {model_mean:.4f}")
    print(f"model_agreement = {abs(model_mean - float(means[0])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
