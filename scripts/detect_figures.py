"""Detection figures after a detect run"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from hadris import detect  # noqa: E402

if __name__ == "__main__":
    sys.exit(detect.main())
