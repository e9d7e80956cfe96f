"""Mismatch-run summary: python3 -m redbiq.mcsum RUN ... (docs/python.md)."""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from . import DataError

_FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<k>\d+)$")


def figures(text):
    """{name: value} of the `name = number` lines of a log; a name given twice keeps the
    last value (a deck that prints the same figure again)."""
    out = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            continue  # e.g. "code = {CODE}" echoes: not a figure
        out[m.group(1)] = v
    return out


def samples(run):
    """{(bench, where): {k: {figure: value}}} of a run folder."""
    run = Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise DataError(f"{run}: no spec folder (not a signoff sim output)")
    found = {}
    for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
        for d in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
            m = _SAMPLE.match(d.name)
            if not m:
                continue
            figs = {}
            for log in ("run.log", "post.log", "command.log"):
                if (d / log).is_file():
                    figs.update(figures((d / log).read_text(errors="replace")))
            if not figs:
                raise DataError(f"{d}: no figure in run.log, post.log or command.log")
            found.setdefault((bench_dir.name, m.group("where")), {})[int(m.group("k"))] = figs
    if not found:
        raise DataError(f"{run}: no sample folders")
    return found


def median(values):
    v = sorted(values)
    n = len(v)
    return v[n // 2] if n % 2 else 0.5 * (v[n // 2 - 1] + v[n // 2])


def summarise(found):
    """Rows (bench, where, figure, n, (min, k_min), median, (max, k_max))."""
    rows = []
    for (bench, where), by_k in sorted(found.items()):
        names = set().union(*[set(f) for f in by_k.values()])
        for name in sorted(names):
            missing = [k for k, f in by_k.items() if name not in f]
            if missing:
                raise DataError(f"{bench} {where}: figure {name} missing from sample(s) "
                                f"{', '.join(map(str, sorted(missing)))}")
            vals = {k: f[name] for k, f in by_k.items()}
            bad = [k for k, v in vals.items() if not math.isfinite(v)]
            if bad:
                raise DataError(f"{bench} {where}: {name} is not finite in sample(s) {bad}")
            k_min = min(vals, key=lambda k: (vals[k], k))
            k_max = max(vals, key=lambda k: (vals[k], -k))
            rows.append((bench, where, name, len(vals), (vals[k_min], k_min),
                         median(vals.values()), (vals[k_max], k_max)))
    return rows


def table(rows):
    out = ["| bench | where | figure | n | min (sample) | median | max (sample) |",
           "|---|---|---|---|---|---|---|"]
    for bench, where, name, n, (lo, klo), med, (hi, khi) in rows:
        out.append(f"| {bench} | {where} | {name} | {n} | {lo:.4g} ({klo}) | {med:.4g} | "
                   f"{hi:.4g} ({khi}) |")
    return "\n".join(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m redbiq.mcsum RUN [RUN ...]", file=sys.stderr)
        return 2
    try:
        rows = []
        for run in argv:
            rows += summarise(samples(run))
    except DataError as exc:
        print(f"redbiq.mcsum: error: {exc}", file=sys.stderr)
        return 2
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
