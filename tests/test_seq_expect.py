"""Expected sequencer outputs for known sleep and reset timing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import seq_expect  # noqa: E402
from seq_expect import FIRST_EDGE, PERIOD, Stimulus, expected  # noqa: E402


def edge(number, after):
    """Time of the `number`-th rising edge after `after`."""
    return seq_expect.edges_after(after, number, 1.0)[-1]


WAKE = 300e-9
PLAIN = Stimulus(sleep=[(0, 1), (WAKE, 0)], rst_n=[(0, 0), (100e-9, 1)], stop=3e-6)


def test_asleep_under_reset():
    assert expected(PLAIN, 50e-9) == {"bias_en": 0, "clamp": 1, "ready": 0}


def test_wake_order():
    assert expected(PLAIN, edge(3, WAKE) - 1e-9)["bias_en"] == 0
    assert expected(PLAIN, edge(3, WAKE) + 1e-9)["bias_en"] == 1
    assert expected(PLAIN, edge(40, WAKE) - 1e-9)["clamp"] == 1
    assert expected(PLAIN, edge(40, WAKE) + 1e-9)["clamp"] == 0
    assert expected(PLAIN, edge(90, WAKE) - 1e-9)["ready"] == 0
    assert expected(PLAIN, edge(90, WAKE) + 1e-9) == {"bias_en": 1, "clamp": 0, "ready": 1}


def test_sleep_drops_ready_at_once_then_the_rest():
    sleep = 2.5e-6
    stimulus = Stimulus(sleep=[(0, 1), (WAKE, 0), (sleep, 1)], rst_n=[(0, 0), (100e-9, 1)], stop=3e-6)
    assert expected(stimulus, sleep + 1e-9) == {"bias_en": 1, "clamp": 0, "ready": 0}
    assert expected(stimulus, edge(3, sleep) + 1e-9) == {"bias_en": 0, "clamp": 1, "ready": 0}


def test_reset_mid_wake_restarts_from_its_release():
    reset, release = 1.2e-6, 1.26e-6
    stimulus = Stimulus(sleep=[(0, 1), (WAKE, 0)], rst_n=[(0, 0), (100e-9, 1), (reset, 0), (release, 1)],
                        stop=4e-6)
    assert expected(stimulus, reset + 1e-9) == {"bias_en": 0, "clamp": 1, "ready": 0}
    assert expected(stimulus, edge(3, release) + 1e-9)["bias_en"] == 1
    assert expected(stimulus, edge(90, release) + 1e-9)["ready"] == 1
    assert expected(stimulus, edge(89, release) + 1e-9)["ready"] == 0


def test_edges_are_on_the_clock():
    first = edge(1, 0.0)
    assert abs(first - FIRST_EDGE) < 1e-15
    assert abs(edge(1, first) - first - PERIOD) < 1e-15
    assert abs(edge(2, first) - first - 2 * PERIOD) < 1e-15
