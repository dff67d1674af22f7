"""Sense and scale of the switch_skew bench, by a second run.

A known delay put in front of one driver must come out as the same skew,
on either path; with no delay the schematic gives none. All runs are on the
schematics, tt, 27 C.

A 10 ps skew misses the 2 ps skew row, so signoff sim exits 1 there: the
exit code says nothing about whether the figure was measured. The tests
read the figure that signoff printed and check it against the run's own log.
"""

import pytest

from run_signoff import CONFIG, ROOT, bench_figures, signoff


def skew_run(out_dir, *at):
    """One switch_skew run at tt.

    Returns the run's point ({name: value} as signoff printed it) and its
    skew_ps.
    """
    args = ["sim", CONFIG, "switch_skew", "--schematic", "--corner", "tt",
            "--out", out_dir, "--at", "temp=27"]
    for a in at:
        args += ["--at", a]
    rc, out = signoff(*args)
    # 0: row met, 1: row missed or run failed; 2 is a configuration error
    assert rc in (0, 1), f"signoff sim exit {rc}:\n{out}"
    runs = bench_figures(out, "switch_skew")
    assert len(runs) == 1, f"expected one switch_skew run with figures:\n{out}"
    where, figs = runs[0]
    assert "skew_ps" in figs, f"no skew_ps printed:\n{out}"
    assert "not measured" not in out, out

    # the figure is the one the run's ngspice printed, not a left-over
    logs = list((ROOT / out_dir / "spec" / "switch_skew").glob("*/run.log"))
    assert len(logs) == 1, f"expected one run log under {out_dir}: {logs}"
    logged = [float(line.split("=", 1)[1])
              for line in logs[0].read_text(errors="replace").splitlines()
              if line.startswith("skew_ps =")]
    assert logged == [pytest.approx(figs["skew_ps"], abs=1e-3)], (
        f"{logs[0]} has skew_ps {logged}, signoff printed {figs['skew_ps']}")
    corner, *points = where.split()
    assert corner == "tt", where
    return dict(p.split("=", 1) for p in points), figs["skew_ps"]


@pytest.mark.parametrize("param", ["dly_t_ps", "dly_b_ps"])
def test_skew_reads_10ps_on_either_path(out_dir, param):
    point, skew_ps = skew_run(out_dir, f"{param}=10")
    assert float(point.get(param, "nan")) == 10, f"not run at {param}=10: {point}"
    assert float(point.get("temp", "nan")) == 27, point
    assert abs(skew_ps - 10) <= 1, f"{param}=10 gave skew_ps={skew_ps}"


def test_skew_zero_without_delay(out_dir):
    point, skew_ps = skew_run(out_dir)
    assert set(point) == {"temp"}, point
    assert abs(skew_ps) <= 0.5, f"no delay gave skew_ps={skew_ps}"
