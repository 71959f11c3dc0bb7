"""Runs a plain ngspice deck of benches/ at one corner: python3 -m breakoutdq.deck DECK [--corner tt | --crossing xa] [--wire 2]."""

import argparse
import re
import sys
from pathlib import Path

from .crossed import CROSSINGS
from .spice import ROOT, Session, SimulationError, corners, measures


def expand(text):
    """The deck's body, with its title taken off and each project path made absolute."""
    lines = text.split("\n")[1:]
    body = "\n".join(lines)
    body = re.sub(r"(?im)^(\.inc\w*\s+)['\"]?(?!/)([^'\"\s]+)['\"]?", lambda match: f"{match[1]}{ROOT / match[2]}", body)
    return re.sub(r"(?im)^\.end\s*$", "", body)


def run(path, corner, work=None):
    path = Path(path)
    label = corner.name + (f"_wire{corner.wire:g}" if corner.wire != 1 else "")
    folder = Path(work or ROOT / "build" / "deck" / path.stem / label)
    session = Session(folder, corner, files=[])
    return session.run(path.stem, expand(path.read_text()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--wire", type=float)
    parser.add_argument("--work")
    args = parser.parse_args()
    corner = CROSSINGS[args.crossing] if args.crossing else corners()[args.corner]
    if args.wire:
        corner = corner.with_wire(args.wire)
    try:
        text = run(args.deck, corner, args.work)
    except SimulationError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    for name, value in measures(text).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
