#!/usr/bin/env python3
# ============================================================================
# study.py   command bench driver of the recorded studies
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from rudquench.studies import main

sys.exit(main(sys.argv[1:]))
