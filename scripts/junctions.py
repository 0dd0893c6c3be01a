import sys


class JunctionError(Exception):
    pass


def drop(text, nets, ground="vss"):
    """Remove each named net's one capacitor to ground from an extracted netlist."""
    if not nets:
        raise JunctionError("no nets named")
    left = set(nets)
    out = []
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 4 and f[0][:1] in "Cc" and ground in f[1:3]:
            other = f[2] if f[1] == ground else f[1]
            if other in left:
                left.discard(other)
                continue
        out.append(line)
    if left:
        raise JunctionError(f"no capacitor to {ground} on {', '.join(sorted(left))}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: junctions.py NETLIST NET...", file=sys.stderr)
        return 2
    path, nets = argv[1], argv[2:]
    with open(path) as f:
        text = f.read()
    try:
        text = drop(text, nets)
    except JunctionError as e:
        print(f"junctions: {path}: {e}", file=sys.stderr)
        return 1
    with open(path, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
