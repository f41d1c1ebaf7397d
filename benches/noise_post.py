"""Input-referred noise from the terms that the noise deck prints."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import noise  # noqa: E402

FREQUENCY = 1e9
SAMPLE_RATE = 4e9
TERMS = ("held_uv", "hold_gain", "path_gain", "release_out_nv")


def read_terms(log):
    terms = {}
    for name in TERMS:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise ValueError(f"{name} is missing from the noise run")
        terms[name] = float(found[-1])
    return terms


def input_referred_nv(terms):
    return 1e9 * noise.input_referred(
        held_variance=(terms["held_uv"] * 1e-6) ** 2,
        nyquist=SAMPLE_RATE / 2,
        hold_gain=terms["hold_gain"],
        output_density=terms["release_out_nv"] * 1e-9,
        output_gain=terms["path_gain"] * noise.hold_sinc(FREQUENCY, SAMPLE_RATE),
    )


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is unset")
    terms = read_terms((Path(folder) / "run.log").read_text())
    print(f"noise_nv = {input_referred_nv(terms):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"noise post error: {error}", file=sys.stderr)
        sys.exit(1)
