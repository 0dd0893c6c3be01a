import sys


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def fail(figures, reason):
    print(f"bench failed: {reason}", file=sys.stderr, flush=True)
    for name, value in figures.items():
        figure(name, value)
