# ==============================================================================
# improvement.py       THD of the stage against the conventional stages
# ==============================================================================
"""Usage: python3 -m measure.improvement STAGE CONVENTIONAL SINGLE

Each argument is a record as measure.thd reads it. Prints the THD of each and
improvement_db, the conventional THD less the stage THD.
"""
import os
import sys

import numpy as np

from measure.record import MeasureError, read_table
from measure.thd import measure

COLUMNS = ["time", "sample", "outp", "outn", "inp", "inn"]


def record_thd(path):
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    table = read_table(path, COLUMNS)
    threshold = 0.5 * float(np.max(table["sample"]))
    if threshold <= 0:
        raise MeasureError(f"{path}: sample never rises")
    return measure(table, 64, 31, 0.3, threshold)["thd_dbc"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        stage, conventional, single = (record_thd(path) for path in argv)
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
