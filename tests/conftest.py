import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))


def geometric(start, fixed, fraction, count):
    """Values that relax toward fixed by fraction of the distance at each step."""
    values = [start]
    for _ in range(count - 1):
        values.append(values[-1] - fraction * (values[-1] - fixed))
    return values
