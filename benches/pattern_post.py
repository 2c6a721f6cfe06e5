"""Read errors, access time and sense split from the waveforms that benches/pattern.sp writes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm.checks import pattern  # noqa: E402

sys.exit(pattern.main([os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"]]))
