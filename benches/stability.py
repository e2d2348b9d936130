import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import measure  # noqa: E402
from model import carve, decks  # noqa: E402
from model.bench import Corner  # noqa: E402
from model.spice import ModelError, run_deck  # noqa: E402

DECK = os.path.join(ROOT, "benches", "stability.sp")
OPEN_NETLIST = "lerbias_channel_open.spice"


def deck_text(corner):
    """benches/stability.sp behind the corner's header, the extracted cells and the opened channel."""
    title, body = decks.inline(DECK, ROOT).split("\n", 1)
    includes = [corner.header, corner.netlist, corner.path(OPEN_NETLIST)]
    return "\n".join([title] + [f".include {os.path.abspath(path)}" for path in includes]) + "\n" + body


def main():
    try:
        corner = Corner(os.environ)
        with open(corner.netlist) as handle:
            text, fingers, width = carve.open_channel(handle.read())
        with open(corner.path(OPEN_NETLIST), "w") as handle:
            handle.write(text)
        print(f"stability: loop opened at {fingers} fingers of the inverting input, {width:g} um in all")
        run_deck(os.path.abspath(corner.folder), "stability", deck_text(corner))
        measure.bench_stability(corner.folder)
    except (ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
