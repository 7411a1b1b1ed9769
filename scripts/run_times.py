"""run_times.py -- the time of every simulation run of a sign-off, from signoff's run folders.

    python3 scripts/run_times.py build/signoff/core build/signoff/susqen

signoff writes each run (one bench at one corner, one mismatch sample, or a fault's rerun) into
a folder of its own: the run's command line `run.log.cmd` when it starts ngspice
(`command.log.cmd` for a command bench), its log `run.log` (`command.log`) as it runs, and
likewise `post.log.cmd` and `post.log` for the bench's post. A run's time is the log's last
write less the command's write (its wall time, one thread), plus the post's. Each folder's
`report.json` gives its checks' seconds (DRC, LVS, extraction, the spec runs, the faults as a
whole).

Prints one line a run (seconds, the folder relative to the sign-off's), the longest, the sum
of the runs in CPU-minutes (each run is one ngspice thread), and each report's check seconds.
Exits non-zero when a folder has no report.json, when it holds no run at all, or when a run
folder has a command but no log (a run that did not write one has no time).
"""
import json
import os
import sys


class TimesError(Exception):
    pass


def _span(folder, name):
    cmd, log = os.path.join(folder, name + ".cmd"), os.path.join(folder, name)
    if not os.path.isfile(cmd):
        return None
    if not os.path.isfile(log):
        raise TimesError(f"{folder}: {name}.cmd without {name}")
    return max(0.0, os.path.getmtime(log) - os.path.getmtime(cmd))


def runs(top):
    """[(relative folder, seconds)] for every folder under top that holds a run.log.cmd and
    no other run below it (a fault's folder holds a whole sign-off's runs below its own
    command: those are counted, its own span is not), and for each fault's build."""
    found = []
    for dirpath, dirnames, filenames in os.walk(top):
        dirnames.sort()
        if "run.log.cmd" in filenames or "command.log.cmd" in filenames:
            found.append(dirpath)
    out = []
    for d in found:
        rel = os.path.relpath(d, top)
        if any(o != d and o.startswith(d + os.sep) for o in found):
            b = _span(d, "build.log")
            if b is not None:
                out.append((rel + " (build)", b))
            continue
        main = _span(d, "run.log")
        if main is None:
            main = _span(d, "command.log")
        out.append((rel, main + (_span(d, "post.log") or 0.0)))
    return out


def checks(top):
    path = os.path.join(top, "report.json")
    if not os.path.isfile(path):
        raise TimesError(f"{top}: no report.json (the sign-off did not finish)")
    try:
        rep = json.load(open(path))
        return {k: float(v["seconds"]) for k, v in rep["checks"].items() if "seconds" in v}
    except (ValueError, KeyError, TypeError) as e:
        raise TimesError(f"{path}: unreadable ({e!r})") from None


def report(tops):
    lines, total, longest = [], 0.0, ("", -1.0)
    for top in tops:
        ck = checks(top)
        rs = runs(top)
        if not rs:
            raise TimesError(f"{top}: no run folder")
        name = os.path.basename(os.path.normpath(top))
        for rel, s in rs:
            lines.append(f"{s:8.1f} s  {name}/{rel}")
            total += s
            if s > longest[1]:
                longest = (f"{name}/{rel}", s)
        lines.append(f"{name}: checks " + ", ".join(f"{k} {v:.0f} s" for k, v in ck.items() if v > 0))
    lines.append(f"longest run: {longest[1] / 60:.1f} min ({longest[0]})")
    lines.append(f"sum of the runs: {total / 60:.1f} CPU-minutes ({sum(1 for l in lines if ' s  ' in l)} runs)")
    return lines, total, longest[1]


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1].strip(), file=sys.stderr)
        return 2
    try:
        lines, _, _ = report(argv[1:])
    except (OSError, TimesError) as e:
        print(f"run_times: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
