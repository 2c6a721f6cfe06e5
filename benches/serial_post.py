"""Serial programming figures from the per-cell lines that benches/serial.sp prints."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm.checks import arrayprog  # noqa: E402

sys.exit(arrayprog.main([str(Path(os.environ["SIGNOFF_DIR"]) / "run.log")]))
