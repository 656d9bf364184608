#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dac_dc.py    DAC currents, fine carry and headroom at one VCTRL
# ------------------------------------------------------------------------------

import argparse
import sys

from common import TRIM_NOMINAL, main, param_option, run_deck


def bench_dac_dc(corner, given):
    return run_deck(corner, "dac_dc", "dac_dc.sp", {"trim": TRIM_NOMINAL, **given.param})


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    param_option(parser, "vctrl=1.2")
    sys.exit(main(bench_dac_dc, parser))
