"""Figures of the whole-modulator benches: the bitstream mean, then int1's settling."""

import sys

from measure import bitstream, records, settling


def figures(folder):
    """(figures, per-cycle table) of one loop run."""
    settings, nets, table = bitstream.read_loop(folder)
    return {**bitstream.figures(settings, table), **settling.loop_figures(settings, nets)}, table


def main(argv):
    result, _ = figures(records.run_folder(argv))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
