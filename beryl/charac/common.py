"""What the block characterisation's modules share: running decks (concurrently when asked), each piece's
wall time and the ngspice runs' CPU time for the log, a code's bits, and the plots and vectors of a raw file
(a missing plot or vector is a BenchError, never a guess).
"""

import time
from concurrent.futures import ThreadPoolExecutor

from ..kit import BenchError
from ..measure.raw import RawError, read


def pool(jobs):
    if not (isinstance(jobs, int) and jobs >= 1):
        raise BenchError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    return ThreadPoolExecutor(max_workers=jobs)


def timed(log, name, fn, *args):
    start = time.monotonic()
    out = fn(*args)
    log.append(f"# time {name}: {time.monotonic() - start:.1f} s")
    return out


def run_times(ctx):
    """kit.Context.times() of a context; none for a stand-in context without it (the tests')."""
    return ctx.times() if hasattr(ctx, "times") else []


def cpu_lines(ctx, first=0):
    """'# cpu' log lines of ctx's ngspice runs (kit.Context.times) from the first-th on: each run's own CPU
    time and wall time, and their sum; the wall time of concurrent runs overlaps, their CPU time does not."""
    runs = run_times(ctx)[first:]
    lines = [f"# cpu {name}: {cpu:.1f} s (wall {wall:.1f} s)" for name, cpu, wall in runs]
    lines.append(f"# cpu all {len(runs)} ngspice runs: {sum(c for _, c, _ in runs):.1f} s")
    return lines


def bits(code, count):
    return [(code >> k) & 1 for k in range(count)]


def plots(path, count, kind="tran"):
    """The plots of one raw file whose name holds kind; exactly count of them, or BenchError."""
    try:
        plots = [p for p in read(path) if kind in p.name.lower()]
    except RawError as error:
        raise BenchError(str(error)) from None
    if len(plots) != count:
        raise BenchError(f"{path}: {len(plots)} {kind} plots where {count} were run")
    return plots


def vector(plot, name):
    try:
        return plot[name]
    except KeyError as error:
        raise BenchError(str(error)) from None


def chunks(seq, n):
    n = max(1, min(n, len(seq)))
    return [list(seq[i::n]) for i in range(n)]
