#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from render import render  # noqa: E402

# LAYERS SHOWN
# Local interconnect and the five metals. Wells, diffusion, poly, contacts and vias are left out,
# because at this size they only blur the routing.
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
SIZE = 600


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2], SHOWN, SIZE, SIZE, texts=False)


if __name__ == "__main__":
    main()
