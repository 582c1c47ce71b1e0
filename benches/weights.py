#!/usr/bin/env python3
"""Trim bit weights of one corner and sample, from the model bench's operating points in calibration hold."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import BITS, BenchError, bit_weights, lsb, simulate, weights_deck  # noqa: E402


def main():
    names = ["offset_zero"] + [f"offset_{side}{k}" for side in "pn" for k in range(BITS)]
    offsets = dict(zip(names, simulate("weights", weights_deck(), names, 300)))
    zero = offsets["offset_zero"]
    weights = {side: bit_weights([offsets[f"offset_{side}{k}"] for k in range(BITS)], zero) for side in "pn"}

    print(f"offset_zero_uv = {zero * 1e6:.3f}")
    for side in "pn":
        for k in range(BITS):
            print(f"weight_{side}{k}_uv = {weights[side][k] * 1e6:.4f}")
    for side in "pn":
        print(f"lsb_{side}_uv = {lsb(weights[side]) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"weights bench: {error}", file=sys.stderr)
        sys.exit(1)
