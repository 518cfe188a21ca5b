"""Figures of the whole-modulator benches: the bitstream mean, then int1's settling."""

import sys

from measure import bitstream, settling


def main(argv):
    status = bitstream.main(argv)
    return status or settling.main(argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
