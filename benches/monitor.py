#!/usr/bin/env python3
"""Monitor bench: the frequency monitor in the Verilated liftick_ctrl, closed around the loop model
at the typical corner's parameters, in lock, across a relock and en, with a 0.5 % error high and low,
and read across its updates."""

import sys

import logic

if __name__ == "__main__":
    sys.exit(logic.main("monitor_bench", "monitor"))
