# Foretune measurements

import sys

from .wrdata import MeasureError

__all__ = ["MeasureError", "note"]


def note(command, text):
    print(f"{command}: {text}", file=sys.stderr)
