import sys
import threading

from tqdm import tqdm

BAR_FORMAT = "{desc} |{bar:16}| {n}/{total_fmt} jobs{postfix} [{elapsed}]"


class Progress:
    def __init__(self, stage, corners=None, stream=None):
        self.stream = sys.stderr if stream is None else stream
        self.corners = corners  # cell-corners in the sample; None leaves them off the bar
        self.known = 0
        self.done = 0
        self.hits = 0
        self.seconds = 0.0
        self.finished = 0
        self.lock = threading.Lock()
        self.bar = None
        if _terminal(self.stream):
            # miniters=0 lets every event redraw, at most once a mininterval, so that a hit or a finished
            # cell-corner shows even when no job count moves.
            self.bar = tqdm(total=0, desc=stage, file=self.stream, bar_format=BAR_FORMAT, miniters=0,
                            mininterval=0.2, dynamic_ncols=True, postfix=self._postfix())

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close()
        return False

    # EVENTS
    def add(self, jobs):
        with self.lock:
            self.known += jobs
            self._draw(0)

    def job(self, hit=False, seconds=0.0):
        with self.lock:
            self.done += 1
            self.hits += int(hit)
            self.seconds += seconds
            self._draw(1)

    def corner(self):
        with self.lock:
            self.finished += 1
            self._draw(0)

    def wrap(self, log):
        """The log function with the bar cleared before each line and drawn again after it."""
        def write(text):
            with self.lock:
                if self.bar is not None:
                    self.bar.clear()
                log(text)
                if self.bar is not None:
                    self.bar.refresh()
        return write

    def close(self):
        with self.lock:
            if self.bar is not None:
                self._draw(0)
                self.bar.close()
                self.bar = None

    # DRAWING
    def _postfix(self):
        parts = [f"{self.hits} hits", f"{self.seconds:.1f} ngspice s"]
        if self.corners is not None:
            parts.append(f"{self.finished}/{self.corners} cell-corners")
        return ", ".join(parts)

    def _draw(self, jobs):
        if self.bar is None:
            return
        self.bar.total = self.known
        self.bar.set_postfix_str(self._postfix(), refresh=False)
        self.bar.update(jobs)


def _terminal(stream):
    try:
        return bool(stream.isatty())
    except (AttributeError, ValueError):
        return False
