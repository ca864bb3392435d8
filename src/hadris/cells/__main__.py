"""Write the GDS of every oscillator and logic cell"""

import sys
from pathlib import Path

from . import generators


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    names = sys.argv[2:] or sorted(generators())
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = generators()[name].write(folder)
        print(f"layout: wrote {path}")


if __name__ == "__main__":
    main()
