#!/usr/bin/env python3
"""Detector and pin settling, on the deck bench/settle.sp"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import settle_post  # noqa: E402
import testpath as tp  # noqa: E402


def deck(env, pad):
    """bench/settle.sp at this corner, with the pads' clamp fingers joined."""
    title, *body = open(os.path.join(tp.ROOT, "bench/settle.sp")).read().splitlines()
    body = [line for line in body if not re.match(r"\.include ip/(spdt_switch|det_array)\.spice$", line)]
    text = "\n".join(body)
    if text.count(f" {tp.PAD}\n") != 2:
        raise SystemExit(f"bench/settle.sp: expected two instances of {tp.PAD}")
    text = text.replace(f" {tp.PAD}\n", f" {pad[1]}\n")
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                      f".include {pad[0]}", *tp.wrappers(), text]) + "\n"


def main():
    env = tp.corner()
    work = env["dir"]
    pad = tp.joined_pad(env["netlist"], work)
    path = os.path.join(work, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck(env, pad))

    tp.say(f"settle at {env['corner']}: tone step, then the first selection and a pair step at the pins")
    tp.run_ngspice(path, os.path.join(work, "run.log"))
    settle_post.main()


if __name__ == "__main__":
    main()
