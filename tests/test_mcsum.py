"""The mismatch-run summary (make mc): known answers, both orders, missing or garbled runs."""
import pytest

from redbiq import DataError, mcsum


def make_run(root, bench, where, per_sample, post=None):
    """per_sample: {k: "run.log text"}; post: {k: "post.log text"}."""
    for k, text in per_sample.items():
        d = root / "spec" / bench / f"{where}_sample_{k}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(text)
        if post and k in post:
            (d / "post.log").write_text(post[k])
    return root


def test_known_answer(tmp_path):
    run = make_run(tmp_path, "ac", "tt",
                   {1: "Doing analysis at TEMP = 27.0\nidd_op_ua = 6.0e+01\n",
                    2: "idd_op_ua = 8.0e+01\n", 3: "idd_op_ua = 7.0e+01\n"},
                   post={1: "f0_khz = 1000\nq = 0.70\n", 2: "f0_khz = 900\nq = 0.72\n",
                         3: "f0_khz = 1100\nq = 0.71\n"})
    rows = {r[2]: r for r in mcsum.summarise(mcsum.samples(run))}
    assert rows["f0_khz"][3:] == (3, (900.0, 2), 1000.0, (1100.0, 3))
    assert rows["idd_op_ua"][3:] == (3, (60.0, 1), 70.0, (80.0, 2))
    assert rows["q"][4][1] == 1 and rows["q"][6][1] == 2
    assert "TEMP" not in rows  # "Doing analysis at TEMP = 27.0" is not a name = number line


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_both_orders(tmp_path, order):
    a, b = order
    run = make_run(tmp_path, "hd3", "ss_cold", {1: f"x = {a}\n", 2: f"x = {b}\n"})
    (row,) = mcsum.summarise(mcsum.samples(run))
    k_lo = 1 if a < b else 2
    assert row[4] == (1.0, k_lo) and row[6] == (2.0, 3 - k_lo)
    assert row[5] == pytest.approx(1.5)  # median of an even count: the mean of the middle two


def test_missing_figure_fails(tmp_path):
    run = make_run(tmp_path, "ac", "tt", {1: "a = 1\nb = 2\n", 2: "a = 1\n"})
    with pytest.raises(DataError, match="b missing from sample"):
        mcsum.summarise(mcsum.samples(run))


def test_garbled_and_empty_fail(tmp_path):
    run = make_run(tmp_path / "r1", "ac", "tt", {1: "a = nan\n", 2: "a = 1\n"})
    with pytest.raises(DataError, match="not finite"):
        mcsum.summarise(mcsum.samples(run))
    run = make_run(tmp_path / "r2", "ac", "tt", {1: "a = 1\n", 2: "Error: no such vector\n"})
    with pytest.raises(DataError, match="no figure"):
        mcsum.samples(run)
    with pytest.raises(DataError, match="no spec folder"):
        mcsum.samples(tmp_path / "nothing")
    (tmp_path / "r3" / "spec" / "ac").mkdir(parents=True)
    with pytest.raises(DataError, match="no sample folders"):
        mcsum.samples(tmp_path / "r3")


def test_command_line(tmp_path, capsys):
    run = make_run(tmp_path, "cmfb", "tt", {1: "pm1_deg = 70\n", 2: "pm1_deg = 72\n"})
    assert mcsum.main([str(run)]) == 0
    out = capsys.readouterr().out
    assert "| cmfb | tt | pm1_deg | 2 | 70 (1) | 71 | 72 (2) |" in out
    assert mcsum.main([str(tmp_path / "none")]) == 2


def test_command_bench_log(tmp_path):
    # a command bench (the trim procedure) writes its figures to command.log
    for k, code in ((1, 12), (2, 11)):
        d = tmp_path / "spec" / "trim" / f"tt_temp_27_vdd_1.8_sample_{k}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"# trim: decision\nf0_error_pct = {k - 1.5}\ncode = {code}\n")
    rows = {r[2]: r for r in mcsum.summarise(mcsum.samples(tmp_path))}
    assert rows["code"][4] == (11.0, 2) and rows["code"][6] == (12.0, 1)
    assert rows["f0_error_pct"][4] == (-0.5, 1)
