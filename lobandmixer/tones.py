import re
import sys
from pathlib import Path

from . import post, waves
from .model import deck
from .waves import BenchError


def is_sample(header):
    """Whether a corner's header draws mismatch: it selects the kit's *_mismatch section of the MOS models."""
    sections = re.findall(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)\s*$", header)
    if len(sections) != 1:
        raise BenchError(f"the header selects {len(sections)} sections of cornerMOSlv.lib, where one was expected")
    return sections[0].endswith("_mismatch")


def run():
    folder, header, netlist = post.environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    folder = Path(folder)
    # Run only the high level and the quiet window for a mismatch sample, which feeds the IIP2 row alone.
    sample = is_sample(Path(header).read_text())
    bench = "benches/twotone_sample.sp" if sample else "benches/twotone.sp"
    waves.simulate(folder, "twotone", deck(bench, header, netlist))
    return post.twotone(folder, 1, periodic=True) if sample else post.twotone(folder, 2)


def main(argv):
    return post.command(argv, run, "lobandmixer.tones")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
