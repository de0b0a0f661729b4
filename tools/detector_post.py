import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.detector import RUN_COLUMNS, DetectorError, figures, read_table, split_at_shift


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table, shifted = split_at_shift(read_table(os.path.join(folder, "detector.dat"), RUN_COLUMNS))
        values = figures(table, shifted)
    except DetectorError as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if set(values) == {"settle_us"}:
        print("note: the readings had not settled when ph1 moved; settle_us is a lower bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
