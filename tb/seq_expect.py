"""Expected outputs of the wake-up sequencer for a bench's sleep and reset timing."""

from dataclasses import dataclass

PERIOD = 20e-9
FIRST_EDGE = 10e-9

# edges after the wake event at which each output moves (the sleep and wake sequence)
BIAS_EDGE = 3
CLAMP_EDGE = 40
READY_EDGE = 90
# edges after sleep rises at which clamp and bias_en return to sleep
SLEEP_EDGE = 3

ASLEEP = {"bias_en": 0, "clamp": 1, "ready": 0}


@dataclass
class Stimulus:
    """Bench timing: each list holds (time, level) steps, the first at time 0."""

    sleep: list
    rst_n: list
    stop: float


def level(steps, time):
    value = steps[0][1]
    for when, new in steps:
        if when <= time:
            value = new
    return value


def edges_after(time, count, stop):
    """The first `count` rising clock edges after `time`, or fewer before `stop`."""
    index = int((time - FIRST_EDGE) // PERIOD) + 1
    found = []
    while len(found) < count:
        edge = FIRST_EDGE + index * PERIOD
        if edge > stop:
            break
        if edge > time:
            found.append(edge)
        index += 1
    return found


def edge_time(edges, number):
    return edges[number - 1] if len(edges) >= number else float("inf")


def expected(stimulus, time):
    """The three outputs at `time`, as the sleep and wake sequence defines them."""
    events = sorted({when for when, _ in stimulus.sleep + stimulus.rst_n if when <= time})
    outputs = dict(ASLEEP)
    awake_since = None
    for when in events + [time]:
        awake = level(stimulus.sleep, when) == 0 and level(stimulus.rst_n, when) == 1
        if awake and awake_since is None:
            awake_since = when
        if not awake and awake_since is not None:
            outputs = awake_outputs(stimulus, awake_since, when)
            if level(stimulus.rst_n, when) == 0:
                outputs = dict(ASLEEP)
            else:
                # sleep: ready drops at once, bias_en and clamp on the third edge
                outputs["ready"] = 0
                if time >= edge_time(edges_after(when, SLEEP_EDGE, stimulus.stop), SLEEP_EDGE):
                    outputs = dict(ASLEEP)
            awake_since = None
    if awake_since is not None:
        outputs = awake_outputs(stimulus, awake_since, time)
    return outputs


def awake_outputs(stimulus, start, time):
    edges = edges_after(start, READY_EDGE, stimulus.stop)
    return {"bias_en": int(time >= edge_time(edges, BIAS_EDGE)),
            "clamp": int(time < edge_time(edges, CLAMP_EDGE)),
            "ready": int(time >= edge_time(edges, READY_EDGE))}


def check_times(stimulus, settle=5e-9):
    """Every rising edge plus `settle`, and every sleep or reset step plus `settle`."""
    times = []
    edge = FIRST_EDGE + PERIOD
    while edge + settle < stimulus.stop:
        times.append(edge + settle)
        edge += PERIOD
    for when, _ in stimulus.sleep + stimulus.rst_n:
        if 0 < when and when + settle < stimulus.stop:
            times.append(when + settle)
    return sorted(set(times))
