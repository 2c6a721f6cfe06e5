"""Programming figures from the per-target lines that benches/program.sp prints."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm.checks import programming  # noqa: E402

sys.exit(programming.main([str(Path(os.environ["SIGNOFF_DIR"]) / "run.log")]))
