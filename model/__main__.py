# Model bench entry
import sys

from . import spice
from .bench import main

try:
    main()
except (spice.SimulationError, ValueError, KeyError, OSError) as error:
    print(f"model: failed: {error}", file=sys.stderr)
    sys.exit(1)
