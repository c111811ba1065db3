"""Production trim of one mismatch sample: threshold before trim, test-mode read, trim script, threshold after."""

import os
import sys
from pathlib import Path

from testmode import Channel, SimulationError, tester_procedure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    channel = Channel(folder, "trim")
    try:
        untrimmed = channel.true_threshold_ua(32)
        print(f"threshold at TRIM 32: {untrimmed:.4f} uA")

        _, trim_read, trim_new = tester_procedure(channel, folder, "read", 32)
        if trim_new is None:
            # an untrimmable die is left at TRIM 32, so the row sees its untrimmed threshold
            print("the trim script gave no code, TRIM stays at 32")
            trim_new = 32
        trimmed = channel.true_threshold_ua(trim_new) if trim_new != 32 else untrimmed
        print(f"last read at TRIM {trim_read}, new TRIM {trim_new}, threshold {trimmed:.4f} uA")
        print(f"trimmed_ua = {trimmed:.5f}")
        print(f"untrimmed_ua = {untrimmed:.5f}")
        return 0
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    finally:
        channel.close()


if __name__ == "__main__":
    sys.exit(main())
