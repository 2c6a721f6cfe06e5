"""Bitcell margins from the sweep files that benches/margins.sp writes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm.checks import snm  # noqa: E402

sys.exit(snm.main([os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"]]))
