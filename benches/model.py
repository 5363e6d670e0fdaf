#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py      column model against the extracted column
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ruttrimsense import model_fit  # noqa: E402

if __name__ == "__main__":
    try:
        model_fit.main()
    except model_fit.MeasurementError as error:
        sys.exit(f"model: {error}")
