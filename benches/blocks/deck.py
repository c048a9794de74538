#!/usr/bin/env python3
"""The plain single-block decks of benches/blocks at a named corner: the corner's model lines and
supplies go in front of the deck, and ngspice's output is printed.

    python3 benches/blocks/deck.py CORNER DECK

DECK is one of cml_div2, cml_outbuf, cml_cml2cmos, tspc_div4, tspc_div8 and varactor_cv (the
oscillator's junction, whose deck sweeps its own temperatures); CORNER is one of
benches/liftick.py's CORNERS, the crossings included. The run folder is build/blocks/DECK/CORNER."""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import liftick  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=sorted(liftick.CORNERS))
    parser.add_argument("deck", choices=sorted(path.stem for path in HERE.glob("*.sp")))
    arguments = parser.parse_args()
    title, *body = (HERE / f"{arguments.deck}.sp").read_text().splitlines()
    body = "\n".join(body).replace("../../blocks/", f"{liftick.ROOT / 'blocks'}/")
    folder = liftick.ROOT / "build" / "blocks" / arguments.deck / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"{title}, {arguments.corner}\n{liftick.dev_header(arguments.corner)}{body}\n"
    try:
        print(liftick.ngspice(deck, folder, arguments.deck))
    except liftick.BenchError as error:
        liftick.fail(str(error))


if __name__ == "__main__":
    main()
