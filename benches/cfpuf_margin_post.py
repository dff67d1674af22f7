"""Figures of one cfpuf_margin run, from the records in $SIGNOFF_DIR/run.log."""

import argparse
import os
import sys
from pathlib import Path

from margin_summary import CHALLENGES, RecordError, read_challenges, read_records, summary


def main(argv):
    parser = argparse.ArgumentParser(prog="cfpuf_margin_post.py")
    parser.add_argument("--challenges", default=CHALLENGES, help="the challenge list of the deck")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RecordError("SIGNOFF_DIR is not set")
        records = read_records(Path(folder) / "run.log", read_challenges(args.challenges))
    except RecordError as error:
        print(f"cfpuf_margin_post: error: {error}", file=sys.stderr)
        return 1
    figures = summary(records)
    for name in ("conv_frac", "p1", "t_br_mean_ns", "t_ro_median_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
