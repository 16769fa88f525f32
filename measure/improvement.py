# ==============================================================================
# improvement.py       THD of the stage against the conventional stages
# ==============================================================================
"""Usage: python3 -m measure.improvement STAGE CONVENTIONAL SINGLE

Each argument is a record as measure.thd reads it. Prints the THD of each and
improvement_db, the conventional THD less the stage THD.
"""
import sys

from measure.record import MeasureError
from measure.thd import measure_file


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        stage, conventional, single = (measure_file(path)["thd_dbc"] for path in argv)
    except MeasureError as error:
        print(f"improvement: {error}", file=sys.stderr)
        return 1
    print(f"stage_thd_dbc = {stage:.4f}")
    print(f"conventional_thd_dbc = {conventional:.4f}")
    print(f"single_thd_dbc = {single:.4f}")
    print(f"improvement_db = {conventional - stage:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
