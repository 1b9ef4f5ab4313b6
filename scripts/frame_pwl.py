"""Tester drive of serial mode frames"""

import argparse
import sys

KEY = "100101"
MODES = {"offset": "01", "cmrr": "10", "bias": "11"}
EDGE = 0.005


def level(spans):
    points = ["0u 0"]
    for start, end in spans:
        points += [f"{start:g}u 0", f"{start + EDGE:g}u {{vdd_core}}", f"{end:g}u {{vdd_core}}",
                   f"{end + EDGE:g}u 0"]
    return points


def clock(starts):
    # nine pulses a frame: eight bits shifted, then the load with TLD high
    return level([(start + 0.5 + bit, start + 1.0 + bit) for start in starts for bit in range(9)])


def data(frames):
    spans = []
    for start, mode in frames:
        bits = KEY + MODES[mode]
        bit = 0
        while bit < len(bits):
            if bits[bit] == "1":
                end = bit
                while end < len(bits) and bits[end] == "1":
                    end += 1
                spans.append((start + bit, start + end))
                bit = end
            else:
                bit += 1
    return level(spans)


def wrap(name, points, width=108):
    lines, line = [], f"{name} pwl("
    for point in points:
        if len(line) + len(point) + 1 > width:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="TCK, TDI and TLD sources that load mode frames at 1 MHz")
    parser.add_argument("frames", nargs="+", metavar="START_US:MODE", help=f"mode one of {', '.join(MODES)}")
    options = parser.parse_args(arguments)
    frames = []
    for item in options.frames:
        start, _, mode = item.partition(":")
        if mode not in MODES:
            parser.error(f"unknown mode in {item}")
        frames.append((float(start), mode))
    starts = [start for start, _ in frames]
    print(wrap("Vtck tck_drive 0", clock(starts)))
    print(wrap("Vtdi tdi_drive 0", data(frames)))
    print(wrap("Vtld tld_drive 0", level([(start + 8, start + 9) for start in starts])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
