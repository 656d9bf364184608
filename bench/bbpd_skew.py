#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bbpd_skew.py    detector flip point before and after DOFS
# ------------------------------------------------------------------------------

import sys

from common import detector_trim, main


def bench_bbpd_skew(corner, given):
    return detector_trim(corner)[1]


if __name__ == "__main__":
    sys.exit(main(bench_bbpd_skew))
