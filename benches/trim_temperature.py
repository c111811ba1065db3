"""Threshold of one mismatch sample after the production trim at 27 C and 3.3 V, at 27, -40 and 105 C and 3.3 V."""

import os
import sys
from pathlib import Path

from session import SimulationError, report_fallbacks
from testmode import LSB_TEMP_C, Channel, production_read

COLD_C = -40.0
HOT_C = 105.0
REPEAT_TOLERANCE_UA = 0.01


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    channels = []
    try:
        # production trim, the same steps as the trim bench
        channel = Channel(folder, "trim")
        channels.append(channel)
        untrimmed, _, trim_read, trim = production_read(channel, folder)
        trimmed = channel.true_threshold_ua(trim) if trim != 32 else untrimmed
        print(f"last read at TRIM {trim_read}, new TRIM {trim}, threshold {trimmed:.4f} uA at {LSB_TEMP_C:g} C")
        channel.close()

        # same code, each temperature in its own process
        thresholds = {}
        for label, temp_c in (("repeat", LSB_TEMP_C), ("cold", COLD_C), ("hot", HOT_C)):
            other = Channel(folder, label, temp_c)
            channels.append(other)
            thresholds[label] = other.true_threshold_ua(trim)
            other.close()
            print(f"{label}: TRIM {trim}, threshold {thresholds[label]:.4f} uA at {temp_c:g} C")

        # the cold and hot processes draw their mismatch from the header's seed, so a second process
        # at 27 C must find the first one's threshold, or they are not the same die
        if abs(thresholds["repeat"] - trimmed) > REPEAT_TOLERANCE_UA:
            raise SimulationError(f"a new process at {LSB_TEMP_C:g} C gives {thresholds['repeat']:.4f} uA "
                                  f"against {trimmed:.4f} uA, so its mismatch draw differs")

        print(f"threshold_27_ua = {trimmed:.5f}")
        print(f"threshold_cold_ua = {thresholds['cold']:.5f}")
        print(f"threshold_hot_ua = {thresholds['hot']:.5f}")
        return 0
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    finally:
        for channel in channels:
            channel.close()
        report_fallbacks(channels)


if __name__ == "__main__":
    sys.exit(main())
