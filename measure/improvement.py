# ==============================================================================
# improvement.py       THD of the stage against a conventional stage
# ==============================================================================
"""Usage: python3 -m measure.improvement STAGE OTHER [--name conventional]

Each argument is a record as measure.thd reads it. Prints stage_thd_dbc,
NAME_thd_dbc for the other record and improvement_db, the other THD less the
stage THD.
"""
import argparse
import sys

from measure.record import MeasureError
from measure.thd import measure_file


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the stage against a conventional stage")
    parser.add_argument("stage")
    parser.add_argument("other")
    parser.add_argument("--name", default="conventional", help="name of the other record's THD figure")
    args = parser.parse_args(argv)
    try:
        stage = measure_file(args.stage)["thd_dbc"]
        other = measure_file(args.other)["thd_dbc"]
    except MeasureError as error:
        print(f"improvement: {error}", file=sys.stderr)
        return 1
    print(f"stage_thd_dbc = {stage:.4f}")
    print(f"{args.name}_thd_dbc = {other:.4f}")
    print(f"improvement_db = {other - stage:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
