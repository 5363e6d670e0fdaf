#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset.py      sense-core offset of one mismatch sample
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ruttrimsense import offset  # noqa: E402

if __name__ == "__main__":
    try:
        offset.main()
    except offset.MeasurementError as error:
        sys.exit(f"offset: {error}")
