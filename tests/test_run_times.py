"""scripts/run_times.py on run folders made here with known file times: each run's span, the
longest of unequal runs in both orders, a fault's folder counted by its inner runs only, and
missing records, which must fail."""
import json
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import run_times as rt  # noqa: E402

T0 = 1.8e9  # an arbitrary epoch second


def touch(path, t):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").close()
    os.utime(path, (t, t))


def make_run(top, rel, start, run_s, post_s=None):
    d = os.path.join(top, rel)
    touch(os.path.join(d, "run.log.cmd"), start)
    touch(os.path.join(d, "run.log"), start + run_s)
    if post_s is not None:
        touch(os.path.join(d, "post.log.cmd"), start + run_s)
        touch(os.path.join(d, "post.log"), start + run_s + post_s)


def make_top(tmp_path, name, seconds):
    top = str(tmp_path / name)
    os.makedirs(top)
    json.dump({"checks": {"drc": {"seconds": 20.0}, "spec": {"seconds": seconds}}},
              open(os.path.join(top, "report.json"), "w"))
    return top


@pytest.mark.parametrize("order", [(120.0, 600.0), (600.0, 120.0)])
def test_spans_sum_and_longest(tmp_path, order):
    top = make_top(tmp_path, "susqen", 700.0)
    make_run(top, "spec/function/tt", T0, order[0], post_s=1.0)
    make_run(top, "spec/function/ss_cold", T0 + 5, order[1], post_s=1.0)
    lines, total, longest = rt.report([top])
    assert total == pytest.approx(722.0)
    assert longest == pytest.approx(601.0)
    assert any("10.0 min" in l and ("ss_cold" if order[1] > order[0] else "/tt") in l for l in lines)
    assert lines[-1].startswith("sum of the runs: 12.0 CPU-minutes (2 runs)")


def test_fault_counted_by_its_inner_runs(tmp_path):
    top = make_top(tmp_path, "susqen", 10.0)
    make_run(top, "spec/band_1g8/tt", T0, 60.0)
    f = os.path.join(top, "faults", "vb_mirror")
    touch(os.path.join(f, "build.log.cmd"), T0)
    touch(os.path.join(f, "build.log"), T0 + 3)
    touch(os.path.join(f, "run.log.cmd"), T0 + 3)
    touch(os.path.join(f, "run.log"), T0 + 500)  # the whole inner sign-off: not counted
    make_run(top, "faults/vb_mirror/run/spec/band_1g8/tt", T0 + 4, 40.0)
    make_run(top, "faults/vb_mirror/run/spec/band_1g8/ss_hot", T0 + 4, 50.0)
    _, total, longest = rt.report([top])
    assert total == pytest.approx(60.0 + 3.0 + 40.0 + 50.0)
    assert longest == pytest.approx(60.0)


def test_two_sign_offs_and_a_command_bench_add_up(tmp_path):
    a = make_top(tmp_path, "core", 5.0)
    b = make_top(tmp_path, "susqen", 5.0)
    make_run(a, "spec/balance/tt", T0, 3.0)
    make_run(b, "spec/pd/tt", T0, 30.0)
    d = os.path.join(b, "spec", "model", "tt")
    touch(os.path.join(d, "command.log.cmd"), T0)
    touch(os.path.join(d, "command.log"), T0 + 100.0)
    _, total, longest = rt.report([a, b])
    assert total == pytest.approx(133.0)
    assert longest == pytest.approx(100.0)


def test_missing_records_fail(tmp_path):
    top = str(tmp_path / "nothing")
    os.makedirs(top)
    with pytest.raises(rt.TimesError):  # no report.json
        rt.report([top])
    top = make_top(tmp_path, "empty", 1.0)
    with pytest.raises(rt.TimesError):  # no run at all
        rt.report([top])
    top = make_top(tmp_path, "cut", 1.0)
    touch(os.path.join(top, "spec", "x", "tt", "run.log.cmd"), T0)
    with pytest.raises(rt.TimesError):  # a command without its log
        rt.report([top])
    bad = make_top(tmp_path, "garbled", 1.0)
    open(os.path.join(bad, "report.json"), "w").write("{not json")
    make_run(bad, "spec/x/tt", T0, 1.0)
    with pytest.raises(rt.TimesError):
        rt.report([bad])
