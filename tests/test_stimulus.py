# ----------------------------------------------------------------------------
# test_stimulus.py  breakpoints around the header turn-on
# ----------------------------------------------------------------------------

import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from dahram import patterns, stimulus  # noqa: E402


def corners(text):
    words = [word for line in text.splitlines() if line.startswith("+ ") and "td=" not in line
             for word in line[2:].split()]
    assert all(value == "0" for value in words[1::2])
    return [float(time) for time in words[0::2]]


def test_one_source_for_each_release():
    text = stimulus.wake_breakpoints([patterns.retention()])
    releases = patterns.retention().releases()
    assert len(releases) == 2
    delays = re.findall(r"td=\{([0-9.]+)\*tclk-1e-09\}", text)
    assert [float(delay) for delay in delays] == [release + 0.5 for release in releases]


def test_corners_span_the_window_at_the_step():
    text = stimulus.wake_breakpoints([patterns.wake()])
    times = corners(text)
    assert times[0] == 0
    assert abs(times[-1] - 25e-9) < 1e-15
    steps = {round(later - earlier, 15) for earlier, later in zip(times, times[1:])}
    assert steps == {50e-12}


def test_patterns_sharing_a_release_share_a_source():
    text = stimulus.wake_breakpoints([patterns.march(pattern) for pattern in (0, 1, 2)])
    assert text.count("pwl(") == 1


def test_no_release_no_source():
    assert stimulus.wake_breakpoints([patterns.toggling_power_down()]) == ""
