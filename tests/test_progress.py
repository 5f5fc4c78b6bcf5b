import io
import re
import threading

import pytest

from itwire import pool as jobpool
from itwire.progress import Progress

from test_pool import divider_job

BAR = re.compile(r"(\d+)/(\d+) jobs, (\d+) hits, ([\d.]+) ngspice s(?:, (\d+)/(\d+) cell-corners)?")


class Terminal(io.StringIO):
    def isatty(self):
        return True


def final(stream):
    """Numbers of the last bar drawn on the stream."""
    found = BAR.findall(stream.getvalue().split("\r")[-1])
    assert len(found) == 1, repr(stream.getvalue())
    return found[0]


# OFF
def test_nothing_is_written_off_a_terminal():
    stream = io.StringIO()
    with Progress("characterise", 3, stream=stream) as progress:
        progress.add(4)
        progress.job(hit=True)
        progress.job(seconds=0.5)
        progress.corner()
        progress.wrap(lambda text: None)("FAILED")
    assert progress.bar is None and stream.getvalue() == ""


# COUNTS
def test_bar_shows_jobs_hits_seconds_and_cell_corners():
    stream = Terminal()
    with Progress("characterise", 3, stream=stream) as progress:
        progress.add(5)
        progress.job(hit=True)
        progress.job(seconds=0.5)
        progress.add(3)
        progress.corner()
        progress.job(hit=True)
        progress.job(seconds=1.0)
        progress.corner()
    assert final(stream) == ("4", "8", "2", "1.5", "2", "3")
    assert stream.getvalue().startswith("\rcharacterise |") and stream.getvalue().endswith("\n")


def test_two_threads_lose_no_counts():
    stream = Terminal()
    start = threading.Barrier(2)

    def advance(progress):
        start.wait()
        for number in range(2000):
            progress.add(1)
            progress.job(hit=number % 2 == 0, seconds=0.0 if number % 2 == 0 else 0.25)

    with Progress("reduce", stream=stream) as progress:
        threads = [threading.Thread(target=advance, args=(progress,)) for _ in range(2)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    assert (progress.known, progress.done, progress.hits, progress.seconds) == (4000, 4000, 2000, 500.0)
    assert final(stream) == ("4000", "4000", "2000", "500.0", "", "")


def test_bar_is_closed_and_quiet_after_an_interrupt():
    stream = Terminal()
    with pytest.raises(KeyboardInterrupt):
        with Progress("characterise", 2, stream=stream) as progress:
            progress.add(2)
            progress.job(hit=True)
            raise KeyboardInterrupt
    written = stream.getvalue()
    assert final(stream) == ("1", "2", "1", "0.0", "0", "2") and written.endswith("\n")
    progress.job(seconds=1.0)
    progress.corner()
    assert stream.getvalue() == written


# POOL
def test_pool_run_ends_with_every_known_job_done(tmp_path, capfd):
    stream = Terminal()
    with Progress("reduce", stream=stream) as progress:
        pool = jobpool.Pool(workers=2, cache=tmp_path / "cache", workdir=tmp_path / "runs", progress=progress)
        pool.map([divider_job(r2=f"{k}k") for k in (1, 2, 3)])
        pool.map([divider_job(r2="1k"), divider_job(r2="2k"), divider_job(r2="4k")])
        pool.close()
    done, known, hits, seconds, _, _ = final(stream)
    assert (int(done), int(known)) == (6, 6)
    assert (int(hits), pool.counts.hits, pool.counts.runs) == (2, 2, 4)
    assert float(seconds) == pytest.approx(pool.counts.seconds, abs=0.05)
    assert capfd.readouterr().out == ""
