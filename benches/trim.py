"""Production flow of one mismatch sample: wafer-test LSB, test-mode read, trim, threshold after trim,
and then the same die in mean-cancellation mode."""

import os
import sys
from pathlib import Path

from mean import ERRORS, MEAN_PARTS, mean_mode
from session import report_fallbacks
from testmode import Channel, production_read


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    channel = Channel(folder, "trim", mean_parts=MEAN_PARTS)
    try:
        untrimmed, predicted, trim_read, trim_new = production_read(channel, folder)
        if predicted is not None:
            read_true = untrimmed if trim_read == 32 else channel.true_threshold_ua(trim_read)
            print(f"test mode at TRIM {trim_read}: predicted {predicted:.4f} uA, true {read_true:.4f} uA, "
                  f"error {predicted - read_true:+.4f} uA")
            testmode_error = abs(predicted - read_true)
        trimmed = channel.true_threshold_ua(trim_new) if trim_new != 32 else untrimmed
        print(f"last read at TRIM {trim_read}, new TRIM {trim_new}, threshold {trimmed:.4f} uA")
        print(f"trimmed_ua = {trimmed:.5f}")
        print(f"untrimmed_ua = {untrimmed:.5f}")
        # a die that the script could not read gets no figure, so its row fails
        if predicted is not None:
            print(f"testmode_error_ua = {testmode_error:.5f}")

        # the trimmed die in mean mode, in the same session
        fraction, error, plain_error = mean_mode(channel, folder, trim_new)
        print(f"rssi_error = {fraction:.5f}")
        print(f"mean_threshold_ua = {error * 1e6:.5f}")
        print(f"mean_threshold_prbs7_ua = {plain_error * 1e6:.5f}")
        return 0
    except ERRORS as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        channel.close()
        report_fallbacks([channel])


if __name__ == "__main__":
    sys.exit(main())
