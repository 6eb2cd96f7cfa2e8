import sys
from pathlib import Path

# run from KLayout with -rm; the package sits one folder up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adlgen.pcells import register  # noqa: E402

register()
