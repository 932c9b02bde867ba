"""Noise bench figures"""
import os
import sys

from measure import MeasureError, wave
from measure.bench import main, report
from measure.printed import read_printed


def figures(printed):
    """Suppression and common-mode share from the emitter-current noise densities."""
    ccnf = printed["ie1_noise_pa"]
    held = printed["held_ie1_noise_pa"]
    common = printed["held_cm_noise_pa"]
    if common < 0 or common > held:
        raise MeasureError("the common-mode density must lie between zero and the held density")
    return {
        "suppression_db": wave.suppression_db(held, ccnf),
        "cm_share_pct": 100.0 * (common / held) ** 2,
    }


def measure(folder):
    printed = read_printed(os.path.join(folder, "run.log"),
                           ["ie1_noise_pa", "held_ie1_noise_pa", "held_cm_noise_pa"])
    print(f"noise: {printed['ie1_noise_pa']:.1f} pA/rtHz with CCNF, "
          f"{printed['held_ie1_noise_pa']:.1f} pA/rtHz held")
    report("noise", figures(printed))


if __name__ == "__main__":
    sys.exit(main(measure))
