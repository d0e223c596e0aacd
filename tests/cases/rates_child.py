"""Holds 200 MB for 0.3 s, a child of known size and length for the run measurer."""

import time

data = b"x" * 200_000_000
time.sleep(0.3)
print(len(data))
