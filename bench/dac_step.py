#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dac_step.py    coarse DAC current across a fine-code carry
# ------------------------------------------------------------------------------

import argparse
import sys

from common import kit_cell_file, main, param_option, run_deck


def bench_dac_step(corner, given):
    return run_deck(corner, "dac_step", "dac_step.sp", given.param,
                    extra_includes=[kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1"])])


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    param_option(parser, "coarse_code=0")
    sys.exit(main(bench_dac_step, parser))
