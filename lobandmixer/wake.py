import re
import sys
from pathlib import Path

from . import post, waves
from .model import deck
from .waves import BenchError

LONG_STOP = "1300n"


def _stop(text):
    found = re.findall(r"(?m)^\.param stop=(\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"benches/wake.sp sets .param stop {len(found)} times, where once was expected")
    return found[0]


def run():
    """The wake bench to its short stop, and again to 1.3 us where the wake-up ends too late for the short run's
    last 200 ns to hold the settled line."""
    folder, header, netlist = post.environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    folder = Path(folder)
    text = deck("benches/wake.sp", header, netlist)
    short = _stop(text)
    waves.simulate(folder, "wake", text)
    try:
        figures = post.wake(folder)
        # the settled value comes from the run's last 200 ns, which must begin after the wake-up has ended
        if (figures["en_rise_ns"] + figures["wake_us"] * 1e3) * 1e-9 + post.WAKE_TAIL <= figures["run_ns"] * 1e-9:
            return figures
    except post.Unsettled:
        pass
    longer = folder / "long"
    waves.simulate(longer, "wake", text.replace(f".param stop={short}\n", f".param stop={LONG_STOP}\n"))
    return post.wake(longer)


def main(argv):
    return post.command(argv, run, "lobandmixer.wake")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
