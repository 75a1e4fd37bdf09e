"""The ngspice reference for two coupled lines: a ladder of symmetric pi segments.

The FDTD and MRTD solvers are judged against this ladder on the far-end waveform. The segment
count is doubled from the case's count until the far-end waveform of both lines moves less than
0.5 mV, and a ladder that has not settled within five doublings raises and is never used.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice.runner import Job, Table, run_all
from .cases import MODES, BusCase

# a twentieth of the solvers' 10 mV bound on the far-end waveform
CONVERGED_VOLTS = 0.5e-3

# up to 32 times the case's count; 640 segments of the paper case take up to 30 s a run
MAXIMUM_DOUBLINGS = 5

# table rows from 0 to the window, 1 ps apart on a 3 ns window
TABLE_STEPS = 3000
TABLE_FILE = "ladder.txt"
COLUMNS = ("v(far0)", "v(far1)", "v(near0)", "v(near1)")

# The default chgtol of 1e-14 C is more than any node of the ladder holds, so without the lower
# value the local truncation error never limits the step. On the paper case, half the maximum
# step moves the far end by under 2 uV, and ten times tighter tolerances by under 0.02 mV at
# 20 segments and 3 uV at 640, at nearly twice the run time.
TRAPEZOIDAL_OPTIONS = "reltol=1e-6 trtol=1 chgtol=1e-22 abstol=1e-15 vntol=1e-9"

# The trapezoidal rule leaves a mode much faster than its step undamped. An M2 segment's L/R of
# 10 fs against the 0.25 ps step rings until ngspice stops ("timestep too small" at the first
# ramp corner) or diverges, at any chgtol from 1e-22 to 1e-16. Where the line's L/R is below the
# maximum step the ladder is integrated by gear, which damps such modes, at the default chgtol.
GEAR_OPTIONS = "reltol=1e-6 trtol=1 abstol=1e-15 vntol=1e-9 method=gear"
MAXIMUM_STEPS_PER_TRANSITION = 80


class LadderError(Exception):
    pass


@dataclass(frozen=True)
class Reference:
    """The finest ladder of a refinement, [line, time], and the changes that led to it."""

    case: str
    mode: str
    time: np.ndarray
    far: np.ndarray
    near: np.ndarray
    segments: tuple[int, ...]
    changes: tuple[float, ...]

    @property
    def ratio(self) -> float:
        """Fall of the far-end change over the last doubling; 4 at second order."""
        return self.changes[-2] / self.changes[-1]

    @property
    def richardson(self) -> float:
        """Remaining far-end error of the finest ladder at second order: the last change / 3."""
        return self.changes[-1] / 3

    @property
    def observed_richardson(self) -> float:
        """The same estimate at the order the last two changes show."""
        return self.changes[-1] / (self.ratio - 1)

    def report(self) -> str:
        lines = [f"{self.case} {self.mode}", f"{'segments':>8}  {'change mV':>9}  {'ratio':>5}"]
        lines.append(f"{self.segments[0]:8d}")
        for index, (count, change) in enumerate(zip(self.segments[1:], self.changes)):
            ratio = f"{self.changes[index - 1] / change:5.2f}" if index else ""
            lines.append(f"{count:8d}  {change * 1e3:9.5f}  {ratio:>5}")
        lines.append(
            f"remaining error at {self.segments[-1]} segments: {self.richardson * 1e3:.5f} mV at second order, "
            f"{self.observed_richardson * 1e3:.5f} mV at the observed ratio {self.ratio:.2f}"
        )
        return "\n".join(lines)


def ladder_job(case: BusCase, mode: str, segments: int) -> Job:
    """The ngspice job of one ladder: both lines, driven in the given switching mode."""
    piece = case.length / segments
    maximum_step = case.transition / MAXIMUM_STEPS_PER_TRANSITION
    stiff = case.self_inductance / case.resistance < maximum_step
    params = {
        "case": case.name,
        "mode": mode,
        "segments": segments,
        "options": GEAR_OPTIONS if stiff else TRAPEZOIDAL_OPTIONS,
        "levels": case.levels(mode).tolist(),
        "start": case.start,
        "ramp_end": case.start + case.transition,
        "driver_resistance": case.driver_resistance,
        "load": case.load,
        "resistance": case.resistance * piece,
        "inductance": case.self_inductance * piece,
        "coupling_factor": case.mutual_inductance / case.self_inductance,
        "ground": case.ground * piece,
        "coupling": case.coupling * piece,
        "step": case.window / TABLE_STEPS,
        "stop": case.window,
        "maximum_step": maximum_step,
        "table": TABLE_FILE,
        "columns": COLUMNS,
    }
    table = Table(TABLE_FILE, COLUMNS, TABLE_STEPS + 1)
    return Job("coupled_ladder.sp", params, (), label=f"{case.name}-{mode}-{segments}", windowed=False, table=table)


def simulate(jobs: list[Job], root: Path, workers: int | None = None) -> list[np.ndarray]:
    """Tables of the ladder jobs, [time, far0, far1, near0, near1], run in parallel."""
    return [table for _, table in run_all(jobs, root, None, workers, title="ladder")]


def far_change(coarse: np.ndarray, fine: np.ndarray) -> float:
    return float(np.abs(fine[1:3] - coarse[1:3]).max())


def refine(
    case: BusCase, root: Path, modes: tuple[str, ...] = MODES, workers: int | None = None
) -> dict[str, Reference]:
    """Converged ladders of the case in each mode, all modes' runs of a round in one pool.

    The first round runs two doublings at once, so that every reference has a ratio of changes.
    A mode has converged when its last change is under CONVERGED_VOLTS and smaller than the one
    before it.
    """
    tables = {mode: {} for mode in modes}
    wanted = {mode: [case.ladder_segments * 2**doubling for doubling in range(3)] for mode in modes}
    references = {}
    for _ in range(MAXIMUM_DOUBLINGS - 1):
        pairs = [(mode, count) for mode, counts in wanted.items() for count in counts]
        found = simulate([ladder_job(case, mode, count) for mode, count in pairs], root, workers)
        for (mode, count), table in zip(pairs, found):
            tables[mode][count] = table

        wanted = {}
        for mode in modes:
            if mode in references:
                continue
            counts = sorted(tables[mode])
            changes = [far_change(tables[mode][coarse], tables[mode][fine]) for coarse, fine in zip(counts, counts[1:])]
            if changes[-1] < CONVERGED_VOLTS and changes[-1] < changes[-2]:
                finest = tables[mode][counts[-1]]
                references[mode] = Reference(
                    case.name, mode, finest[0], finest[1:3], finest[3:5], tuple(counts), tuple(changes)
                )
            elif len(changes) == MAXIMUM_DOUBLINGS:
                steps = ", ".join(f"{count}: {change * 1e3:.3f} mV" for count, change in zip(counts[1:], changes))
                raise LadderError(
                    f"{case.name} {mode}: far end not within {CONVERGED_VOLTS * 1e3} mV after "
                    f"{MAXIMUM_DOUBLINGS} doublings from {counts[0]} segments ({steps})"
                )
            else:
                wanted[mode] = [2 * counts[-1]]
        if not wanted:
            return references


@dataclass(frozen=True)
class Converged:
    """The converged ladders of every mode of a case, far ends shaped (line, mode, time) over MODES."""

    time: np.ndarray
    far: np.ndarray
    modes: dict[str, Reference]


def converged(case: BusCase, root: Path, workers: int | None = None) -> Converged:
    modes = refine(case, root, MODES, workers)
    time = modes[MODES[0]].time
    if any(not np.array_equal(modes[mode].time, time) for mode in MODES):
        raise LadderError(f"{case.name}: the modes' ladders are sampled at different times")
    return Converged(time, np.stack([modes[mode].far for mode in MODES], axis=1), modes)
