"""Sinc3 decimation of the modulator's bitstream."""

import numpy as np

from measure import records

UNSETTLED = 2


def sinc3(bits, ratio=128):
    """Third-order CIC (sinc3) decimation by `ratio`, normalised to unity gain at DC.

    `bits` is a record of finite numbers at the modulator rate fs (the bitstream as +1 and -1).
    The result has len(bits) // ratio samples at fs / ratio, 40 kHz for 5.12 MHz and 128.
    Output m weights inputs (m - 2) ratio + 2 to (m + 1) ratio - 1 by the 3 ratio - 2 taps of
    (1 + z^-1 + ... + z^-(ratio - 1))^3, which sum to ratio**3, and divides by ratio**3, so a
    DC input d gives d. The group delay is (3 ratio - 3) / 2 inputs (190.5 for 128), so output
    m stands for input m ratio - (ratio - 1) / 2.

    The state before the record is zero, so the first UNSETTLED (2) outputs are unsettled.
    A step that arrives at input s gives 2 partial outputs when s mod ratio is at most 2 and
    3 otherwise, the first of them output s // ratio.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 2:
        raise ValueError(f"the ratio must be an integer of at least 2, not {ratio!r}")
    samples = np.asarray(bits)
    if samples.dtype.kind not in "biuf" or samples.ndim != 1:
        raise records.RecordError("the record is not a sequence of numbers")
    samples = samples.astype(float)
    if not np.all(np.isfinite(samples)):
        raise records.RecordError("the record holds a value that is not finite")
    if samples.size < (UNSETTLED + 1) * ratio:
        raise records.RecordError(
            f"{samples.size} samples give no settled output; at least {(UNSETTLED + 1) * ratio} are needed")

    # three moving sums of `ratio` inputs, from a zero state
    stage = samples
    for _ in range(3):
        total = np.cumsum(stage)
        total[ratio:] = total[ratio:] - total[:-ratio]
        stage = total
    return stage[ratio - 1::ratio] / float(ratio) ** 3
