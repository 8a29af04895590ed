#!/usr/bin/env python3
# Model dies to testbench table

import sys

CODES = 32
NO_CODE = "-"


class DiesError(Exception):
    pass


def read_dies(text, count):
    """The model's dies as (expected code or None, 32 rising trips in milli-degC)."""
    dies = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 + CODES:
            raise DiesError(f"line {number}: {len(fields)} fields, not {2 + CODES}")
        try:
            index = int(fields[0])
            trips = [int(field) for field in fields[2:]]
            code = None if fields[1] == NO_CODE else int(fields[1])
        except ValueError:
            raise DiesError(f"line {number}: a field is not an integer") from None
        if index != len(dies):
            raise DiesError(f"line {number}: die {index} where die {len(dies)} was due")
        if code is not None and not 0 <= code < CODES:
            raise DiesError(f"line {number}: code {code} is out of range")
        dies.append((code, trips))
    if len(dies) != count:
        raise DiesError(f"{len(dies)} dies, not {count}")
    return dies


def table(dies):
    """One line per die for $fscanf: the expected code (-1 for none), then the trips."""
    lines = [str(len(dies))]
    for code, trips in dies:
        lines.append(" ".join(str(value) for value in [-1 if code is None else code] + trips))
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: dies.py MODEL_DIES TABLE COUNT", file=sys.stderr)
        return 2
    source, target, count = arguments
    try:
        with open(source) as handle:
            dies = read_dies(handle.read(), int(count))
    except (OSError, ValueError, DiesError) as error:
        print(f"dies: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(table(dies))
    untrimmable = sum(1 for code, _ in dies if code is None)
    print(f"dies: {len(dies)} dies from {source}, {untrimmable} with no code above 150 degC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
