#!/usr/bin/env python3
"""Trim bit weights of one corner and sample, from the model bench's operating points in calibration hold."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import BenchError, measure_bits, print_bits  # noqa: E402


def main():
    print_bits(*measure_bits())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"weights bench: {error}", file=sys.stderr)
        sys.exit(1)
