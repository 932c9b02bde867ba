"""Compare bench"""
import os
import sys
import time

from measure import MeasureError, compare
from measure.bench import report
from scripts.model_bench import deck_text, environment, side_by_side, spiceinit

DECK = "compare"
# The search always tries code 8 first, and a second step could only follow a first one in the same
# run, which would take a run of 640 ns. So each run is a single first step from en low, and the two
# runs differ only in the target. Code 8 counts 33 at typical, so a target of 29 keeps bit 3 and one
# of 37 drops it, each 4 counts from the expected count.
STEPS = (("keep", 29), ("drop", 37))
WRAPPER = os.path.join("circuits", "band_cal.sp")
LOGIC = os.path.join("build", "logic", "band_cal.vvp")
LOGIC_LINK = "band_cal.vvp"


def logic_wrapper(folder, root):
    """Copy the logic's wrapper into a run folder with the compiled logic linked beside it.

    ngspice lowers the case of a path in sim_args, so the wrapper names a link in the run folder
    in place of the project's path.
    """
    try:
        text = open(os.path.join(root, WRAPPER)).read()
    except OSError as error:
        raise MeasureError(f"cannot read the logic's wrapper: {error}") from error
    named = f"$ROOT/{LOGIC}"
    if named not in text:
        raise MeasureError(f"the logic's wrapper does not name {named}")
    if not os.path.isfile(os.path.join(root, LOGIC)):
        raise MeasureError(f"{LOGIC} is not built; run make logic")
    link = os.path.join(folder, LOGIC_LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.join(root, LOGIC), link)
    with open(os.path.join(folder, "band_cal.sp"), "w") as out:
        out.write(text.replace(named, f"./{LOGIC_LINK}"))


def prepare(env, name, target):
    """A run folder with the deck at one target, its .spiceinit and the logic."""
    root = os.getcwd()
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder, env, root)
    logic_wrapper(folder, root)
    text = deck_text(DECK, env, {"target": target})
    own = f".include {os.path.join(root, WRAPPER)}\n"
    if text.count(own) != 1:
        raise MeasureError(f"the deck must include {WRAPPER} once")
    with open(os.path.join(folder, f"{DECK}.sp"), "w") as out:
        out.write(text.replace(own, ".include band_cal.sp\n"))
    return folder


def run():
    """Run the first search step on transistors at both targets side by side and print the figures.

    Each run has its own folder with one ngspice thread. Each count is checked against the tank's
    own cycles in that run, and the decisions must match their counts with one kept and one dropped.
    """
    env = environment()
    folders = [(name, prepare(env, name, target)) for name, target in STEPS]
    started = time.monotonic()
    side_by_side([(name, folder, DECK, [compare.RAW_NAME]) for name, folder in folders],
                 len(folders), bench="compare")
    print(f"compare: both runs done in {(time.monotonic() - started) / 60:.1f} min", flush=True)
    report("compare", compare.measure([(name, (folder, compare.RAW_NAME))
                                       for name, folder in folders]))


if __name__ == "__main__":
    try:
        run()
    except MeasureError as error:
        print(f"compare: failed: {error}", file=sys.stderr)
        sys.exit(1)
