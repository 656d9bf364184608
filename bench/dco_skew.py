#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco_skew.py    replica edges against the ring's own edges
# ------------------------------------------------------------------------------

import argparse
import sys

from common import kit_cell_file, main, param_option, run_deck


def bench_dco_skew(corner, given):
    return run_deck(corner, "dco_skew", "dco_skew.sp", given.param,
                    extra_includes=[kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])])


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    param_option(parser, "tck=1.70n")
    sys.exit(main(bench_dco_skew, parser))
