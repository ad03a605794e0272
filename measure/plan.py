"""Timing and stimulus of the stage benches, shared by the generated sources and the post-processing."""

import dataclasses
import math

VREF = 0.4          # differential reference, volts
VCM = 0.6
EDGE = 100e-12      # rise and fall of bench clocks and inputs
TICK = {"10b": 6.25e-9, "8b": 100e-9}
SOURCE_OHMS = {"10b": 500, "8b": 2000}

# pd is released between clock edges 7 and 8; the logic starts tick 0 of its first period on edge 10
# (two-flop synchroniser, then the tick counter).
PD_RELEASE_EDGE = 8
FIRST_PERIOD_EDGE = 10
# The mode pin changes this long before the first edge at the new rate, which samples it, and the
# logic restarts its tick count two edges after that one.
MODE_LEAD = 2e-9
MODE_RESTART_TICKS = 2
# sync is sampled on the same edges as the pd release and the mode pin, so it moves no phase
SYNC_EDGE = PD_RELEASE_EDGE

# Stage 2 holds its residue through this stage's phi1 and a little past the opening of this stage's
# input switches, then shorts its outputs to vcm for its own phi1, which is this stage's phi2.
SOURCE_SETTLE = 0.5e-9      # stage 2's phi2 starts this long after our tick 0 edge
SOURCE_HOLD = 1.0e-9        # past our tick 2 edge
# The next stage opens its top plate a few gate delays after the edge that ends our tick 3.
NEXT_OPEN = 0.15e-9
NEXT_CLOSE = 0.4e-9         # its sampling switches close this long after our tick 2 edge

WAKE_PERIODS = 58   # first sample, one period after done rises in a calibration that passes
# The logic's calibration: wake, then four binary steps and the margin code, each of 4 settling and
# 4 tested periods
WAKE_CLOCKS = 16
TEST_CLOCKS = 8
SEARCH_STEPS = 5
SINE_HZ = 19e6
FEEDTHROUGH_SAMPLES = 8
FEEDTHROUGH_WAKE = 10               # bias and CMFB settle before the samples that count
LOGIC_DELAY = 0.22e-9               # clock edge to a logic output at the drivers, as the logic link gives it
SEARCH_RUN_PERIODS = 60             # the product search is over by period 57


def step_sequence():
    """(differential input, role) of each sample of the stage bench.

    role is 'offset' (the mid-scale sample), 'judged', 'function' (judged for function only) or 'over'."""
    sequence = [(0.0, "offset"), (0.0, "judged"), (0.99 * VREF, "judged"), (-0.99 * VREF, "judged")]
    sequence += [(0.1 + 0.01, "judged"), (0.1 - 0.01, "judged"), (-0.1 + 0.01, "judged"), (-0.1 - 0.01, "judged")]
    # a threshold that had moved to the middle of the redundancy would put these residues beyond +-Vref
    sequence += [(-0.75 * VREF, "function"), (0.75 * VREF, "function")]
    return sequence + [(1.25 * VREF, "over"), (-0.99 * VREF, "judged")]


def feedthrough_sequence():
    """A slow sine on the connected pair, so both copies convert changing inputs."""
    return [(0.3 * math.sin(2 * math.pi * 3 * index / FEEDTHROUGH_SAMPLES), "judged") for index in range(FEEDTHROUGH_SAMPLES)]


@dataclasses.dataclass
class Segment:
    """One mode's part of a bench: its clock, the edge that starts its period 0, and its samples."""

    mode: str
    start: float
    sequence: list
    wake: int = WAKE_PERIODS
    clock_from: float = None    # first clock edge of this segment's rate, where it differs from start

    @property
    def tick(self):
        return TICK[self.mode]

    @property
    def period(self):
        return 4 * self.tick

    def period_start(self, index):
        return self.start + index * self.period

    def sample_periods(self):
        return [self.wake + index for index in range(len(self.sequence))]

    def hold(self, index):
        """The next stage holds the residue of the sample taken in this period at the period's end."""
        return self.period_start(index + 1)

    def read(self, index):
        return self.hold(index) + self.tick / 2

    @property
    def end(self):
        return self.period_start(self.wake + len(self.sequence) + 2)


def sweep_end(last_code):
    """Period in which a sweep that has tested codes 0 to last_code starts reading its pass map."""
    return WAKE_CLOCKS + TEST_CLOCKS * (last_code + 1) + 1


def nibble_reads(segment, first_period):
    """(select, instant) for reading the observe bus a nibble at a time over four periods."""
    return [(nibble, segment.period_start(first_period + nibble) + 2 * segment.tick) for nibble in range(4)]


def first_start(mode):
    return TICK[mode] / 2 + FIRST_PERIOD_EDGE * TICK[mode]


def pd_release(mode="10b"):
    return TICK[mode] / 2 + (PD_RELEASE_EDGE - 0.5) * TICK[mode]


def segments(bench):
    if bench == "stage":
        first = Segment("10b", first_start("10b"), step_sequence())
        return [first, Segment("8b", first.end + MODE_RESTART_TICKS * TICK["8b"], step_sequence(), clock_from=first.end)]
    if bench == "search":
        return [Segment("10b", first_start("10b"), [], wake=sweep_end(15) + 4)]
    if bench == "bias_open":
        return [Segment("10b", first_start("10b"), [])]
    if bench in ("feedthrough_10b", "feedthrough_8b"):
        mode = "8b" if bench == "feedthrough_8b" else "10b"
        return [Segment(mode, 2 * TICK[mode], feedthrough_sequence(), wake=FEEDTHROUGH_WAKE)]
    raise ValueError(f"no plan for bench {bench}")
