"""Unity-gain frequency and phase margin of a common-mode feedback loop.

The deck breaks the loop at the CM control node (cmc) between the OTA's
common-mode sinks (x) and the CMFB's sense capacitors (y), once with the
switches held in the integrating (ph2) state and once in the sampling (ph1)
state. It writes `wrdata cmloop.txt` of the real and imaginary parts of
tv = -v(y)/v(x) from the voltage injection and ti = i(y)/i(x) from the
current injection, ph2 first, each column after its frequency. Middlebrook's
combination gives the loop gain t = (tv ti - 1)/(tv + ti + 2), whose
first fall through 0 dB is read by measure.loopgain.crossing.
"""

import cmath
import math
import sys

from measure import loopgain, records

STATES = ("ph2", "ph1")


def loop_gain(tv, ti):
    """Loop gain from the voltage and current injection ratios at one frequency."""
    return (tv * ti - 1) / (tv + ti + 2)


def bode(gains):
    """db and continuous phase in degrees of complex loop gains, in sweep order.

    A loop that is negative feedback has a phase near 0 at the start of the
    sweep; one near 180 degrees there is positive feedback and is refused.
    """
    if not gains:
        raise records.RecordError("no loop gain")
    if any(gain == 0 for gain in gains):
        raise records.RecordError("the loop gain is zero somewhere in the sweep")
    magnitude = [20 * math.log10(abs(gain)) for gain in gains]
    phase = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    if abs(phase[0]) > 90:
        raise records.RecordError(f"the loop gain starts at {phase[0]:.1f} degrees, not negative feedback")
    return magnitude, phase


def state_gains(table, first):
    """Loop gains of the state whose tv and ti columns start at column `first`."""
    gains = []
    for row in table:
        tv = complex(row[first], row[first + 2])
        ti = complex(row[first + 4], row[first + 6])
        gains.append(loop_gain(tv, ti))
    return gains


def main(argv):
    folder = records.run_folder(argv)
    table = records.read_table(folder / "cmloop.txt", 16)
    frequency = [row[0] for row in table]
    margins = []
    for index, state in enumerate(STATES):
        magnitude, phase = bode(state_gains(table, 1 + 8 * index))
        unity, margin = loopgain.crossing(frequency, magnitude, phase)
        margins.append(margin)
        print(f"unity_gain_{state}_mhz = {unity / 1e6:.6g}")
        print(f"phase_margin_{state}_deg = {margin:.6g}")
    print(f"phase_margin_deg = {min(margins):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
