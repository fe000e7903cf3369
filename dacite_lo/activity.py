import argparse
import re
import sys
from pathlib import Path

from dacite_lo.waves import MeasureError

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
TIMESCALE = re.compile(r"^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$")
BUS = re.compile(r"^\[(\d+)(?::(\d+))?\]$")
HEADER = "net density_per_s duty"
LOGIC_KINDS = ("wire", "reg", "logic", "bit")


# VCD READING
def read_vcd(path, scope):
    """Transitions and high time of every bit under one scope (a dotted instance path), with the span
    of the dump. Names are relative to the scope, with the instance path joined by dots as a flat
    netlist names its nets."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    words = path.read_text().split()
    if not words:
        raise MeasureError(f"{path}: empty")
    want = scope.split(".")
    stack, bits, timescale = [], {}, None
    index = 0
    while index < len(words):
        word = words[index]
        if word == "$enddefinitions":
            index = words.index("$end", index) + 1
            break
        if word == "$timescale":
            end = words.index("$end", index)
            match = TIMESCALE.match("".join(words[index + 1:end]))
            if not match:
                raise MeasureError(f"{path}: timescale '{' '.join(words[index + 1:end])}' not understood")
            timescale = int(match.group(1)) * TIME_UNITS[match.group(2)]
            index = end + 1
        elif word == "$scope":
            stack.append(words[index + 2])
            index = words.index("$end", index) + 1
        elif word == "$upscope":
            if not stack:
                raise MeasureError(f"{path}: $upscope outside any scope")
            stack.pop()
            index = words.index("$end", index) + 1
        elif word == "$var":
            end = words.index("$end", index)
            fields = words[index + 1:end]
            if len(fields) < 4:
                raise MeasureError(f"{path}: short $var '{' '.join(fields)}'")
            kind, width, code, name = fields[0], int(fields[1]), fields[2], fields[3]
            if stack[:len(want)] == want and kind in LOGIC_KINDS:
                prefix = ".".join(stack[len(want):] + [name])
                names = [prefix] if width == 1 else bus_bits(prefix, fields[4:], width, path)
                bits.setdefault(code, []).append(names)
            index = end + 1
        elif word.startswith("$"):
            index = words.index("$end", index) + 1
        else:
            raise MeasureError(f"{path}: unparsed header word '{word}'")
    else:
        raise MeasureError(f"{path}: no $enddefinitions")
    if timescale is None:
        raise MeasureError(f"{path}: no $timescale")
    if not bits:
        raise MeasureError(f"{path}: no signal under {scope}")

    # Each bit keeps (value, time of its last change, transitions, high time).
    state = {}
    start, now = None, None
    body = words[index:]
    index = 0
    while index < len(body):
        word = body[index]
        index += 1
        if word.startswith("#"):
            try:
                now = int(word[1:])
            except ValueError:
                raise MeasureError(f"{path}: time '{word}' is not a whole number") from None
            if start is None:
                start = now
            continue
        if word.startswith("$"):
            continue
        if now is None:
            raise MeasureError(f"{path}: a value before the first time")
        if word[0] in "bBrR":
            if index >= len(body):
                raise MeasureError(f"{path}: value '{word}' has no signal")
            value, code = word[1:].lower(), body[index]
            index += 1
            if word[0] in "rR":
                continue
        elif word[0] in "01xXzZ":
            value, code = word[0].lower(), word[1:]
        else:
            raise MeasureError(f"{path}: unparsed value '{word}'")
        if not value or any(bit not in "01xz" for bit in value):
            raise MeasureError(f"{path}: unparsed value '{word}'")
        for names in bits.get(code, []):
            padded = value.rjust(len(names), "0" if value[0] in "01" else value[0])[-len(names):]
            for name, bit in zip(names, padded):
                change(state, name, bit, now)
    if start is None or now is None or now <= start:
        raise MeasureError(f"{path}: no time span")
    result = {}
    for name in (name for groups in bits.values() for names in groups for name in names):
        value, since, transitions, high = state.get(name, ("x", start, 0.0, 0))
        if value == "1":
            high += now - since
        result[name] = (transitions, high / (now - start))
    return result, (now - start) * timescale


def bus_bits(prefix, rest, width, path):
    """Bit names of a bus, most significant first as the VCD lists its value."""
    match = BUS.match("".join(rest))
    if not match:
        return [f"{prefix}[{bit}]" for bit in range(width - 1, -1, -1)]
    high = int(match.group(1))
    low = int(match.group(2)) if match.group(2) is not None else high
    if abs(high - low) + 1 != width:
        raise MeasureError(f"{path}: {prefix} has width {width} against its range [{high}:{low}]")
    step = -1 if high >= low else 1
    return [f"{prefix}[{bit}]" for bit in range(high, low + step, step)]


def change(state, name, bit, now):
    value, since, transitions, high = state.get(name, (None, now, 0.0, 0))
    if value is not None and bit != value:
        transitions += 0.5 if "x" in (bit, value) or "z" in (bit, value) else 1.0
    if value == "1":
        high += now - since
    state[name] = (bit, now, transitions, high)


# ACTIVITY FILE
def write_activity(vcd, scope, path, origin):
    bits, span = read_vcd(vcd, scope)
    lines = [f"# {origin}", f"# {len(bits)} signals over {span * 1e6:.3f} us", HEADER]
    for name in sorted(bits):
        transitions, duty = bits[name]
        lines.append(f"{name} {transitions / span:.6g} {duty:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(bits), span


def main(argv=None):
    parser = argparse.ArgumentParser(description="Toggle densities and duty of a VCD's signals")
    parser.add_argument("vcd")
    parser.add_argument("output")
    parser.add_argument("--scope", required=True, help="dotted instance path of the design in the VCD")
    options = parser.parse_args(argv)
    try:
        count, span = write_activity(options.vcd, options.scope, options.output,
                                     f"Written by dacite_lo.activity from {options.vcd}")
    except (MeasureError, OSError) as error:
        print(f"activity: {error}", file=sys.stderr)
        return 1
    print(f"activity: {count} signals over {span * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
