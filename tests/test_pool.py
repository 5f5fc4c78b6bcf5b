import json
import pytest

from itwire import pool as jobpool

from itwire.pool import RunError, parse_output

POINTS = ("0.72e-15", "1.44e-15")
VALUES = ("delay", "q_vdd")
GOOD = """Circuit: itwire arc test
point 0.72e-15
delay = 1.250000e-12
q_vdd = -6.78957e-16
end point
point 1.44e-15
delay = 2.5e-12
q_vdd = -1.2e-15
end point
"""


def test_good_output_parses():
    found = parse_output(GOOD, POINTS, VALUES)
    assert found == {"0.72e-15": {"delay": 1.25e-12, "q_vdd": -6.78957e-16},
                     "1.44e-15": {"delay": 2.5e-12, "q_vdd": -1.2e-15}}


@pytest.mark.parametrize("text, why", [
    (GOOD.split("point 1.44e-15")[0], "no result for point 1.44e-15"),
    (GOOD.replace("q_vdd = -1.2e-15\n", ""), "no value for q_vdd"),
    (GOOD.replace("end point\npoint 1.44e-15", "point 1.44e-15"), "has no end"),
    (GOOD.rsplit("end point", 1)[0], "has no end"),
    (GOOD.replace("delay = 2.5e-12", "delay 2.5e-12"), "cannot read"),
    (GOOD.replace("Circuit: itwire arc test", "Error: no such vector v(y)"), "Error"),
    (GOOD + "meas tran t_low failed!\n", "failed"),
], ids=["missing point", "missing value", "point inside point", "no end", "garbled value", "error line",
        "failed measure"])
def test_bad_output_fails(text, why):
    with pytest.raises(RunError, match=why):
        parse_output(text, POINTS, VALUES)


# CACHE
DIVIDER = """itwire divider
V1 in 0 1
R1 in out 1k
R2 out 0 {r2}
.control
op
let v_out = v(out)
echo "point op"
print v_out
echo "end point"
.endc
.end
"""


def divider_job(r2="3k"):
    return jobpool.Job("divider", DIVIDER.format(r2=r2), "set num_threads=1\n", (), ("op",), ("v_out",))


@pytest.fixture
def runner(tmp_path):
    pool = jobpool.Pool(workers=1, cache=tmp_path / "cache", workdir=tmp_path / "runs")
    yield pool
    pool.close()


def test_second_run_is_a_cache_hit(runner):
    first = runner.run(divider_job())
    second = runner.run(divider_job())
    assert first == second == {"op": {"v_out": pytest.approx(0.75)}}
    assert (runner.counts.runs, runner.counts.hits) == (1, 1)


def test_cache_entry_under_another_key_fails(runner):
    job = divider_job()
    runner.run(job)
    path = runner._cache_file(runner.key(job))
    entry = json.loads(path.read_text())
    entry["key"] = "0" * 64
    path.write_text(json.dumps(entry))
    with pytest.raises(jobpool.RunError, match="holds key"):
        runner.run(job)


def test_failed_run_is_not_cached(runner):
    job = divider_job(r2="3k\nR3 out")
    with pytest.raises(jobpool.RunError):
        runner.run(job)
    assert not runner._cache_file(runner.key(job)).exists()
