"""Unity-gain frequency and phase margins of an OTA's loop gain.

The deck breaks the loop with Middlebrook's voltage and current injections in
the integrating (ph2) and sampling (ph1) networks, forms each loop gain t, and
writes `wrdata loopgain.txt` of db(t2), phase(t2), db(t1) and phase(t1) in
degrees, each column after its frequency. The margin is read where the gain
first falls through 0 dB, interpolated in log frequency.
"""

import math
import sys

from measure import records


def crossing(frequency, gain_db, phase_deg):
    """(unity-gain frequency, phase margin) at the first fall of the gain through 0 dB."""
    if not gain_db or gain_db[0] < 0:
        raise records.RecordError("the loop gain starts below 0 dB")
    for k in range(1, len(gain_db)):
        if gain_db[k] < 0:
            share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
            low, high = math.log10(frequency[k - 1]), math.log10(frequency[k])
            unity = 10 ** (low + share * (high - low))
            margin = 180 + phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
            return unity, margin
    raise records.RecordError("the loop gain never falls through 0 dB")


def main(argv):
    folder = records.run_folder(argv)
    table = records.read_table(folder / "loopgain.txt", 8)
    frequency = [row[0] for row in table]
    gain2, phase2, gain1, phase1 = ([row[k] for row in table] for k in (1, 3, 5, 7))
    unity, margin = crossing(frequency, gain2, phase2)
    _, margin_ph1 = crossing(frequency, gain1, phase1)
    print(f"unity_gain_mhz = {unity / 1e6:.6g}")
    print(f"phase_margin_deg = {margin:.6g}")
    print(f"phase_margin_ph1_deg = {margin_ph1:.6g}")
    # the sweep starts well below the open-loop pole, so its first point is the dc gain
    print(f"dc_loop_gain_db = {gain2[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
