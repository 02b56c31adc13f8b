import sys
from pathlib import Path

if not __package__:
    # started as python3 tools/mdllmeas, so the package itself is not on the path yet
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdllmeas.cli import main

sys.exit(main())
