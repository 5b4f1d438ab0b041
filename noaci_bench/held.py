# ============================================================================
# held.py    Held operating points stepped within one DC sweep
# ============================================================================

from noaci_bench import ngspice
from noaci_bench.ngspice import SimulationError

# ----------------------------------------------------------------------------
# Continuation
# ----------------------------------------------------------------------------

# Each source move is taken in these fractions, one sweep point each. The
# switch inverters turn near half the supply, where steps of 3 to 5% of it
# left Newton short after its 50 iterations at tt, sample 1, and the point
# fell back to gmin stepping from nothing. The last level is taken twice:
# the first pass there stops within reltol but up to 0.66 uV of output from
# the point that op finds (dnl, tt, sample 1), and the second closes that
# to 0.06 uV.
RAMP = (0.3, 0.4, 0.44, 0.47, 0.49, 0.5, 0.51, 0.53, 0.56, 0.6, 0.7, 0.85, 1.0, 1.0)

SWEEP_SOURCE   = "vsweep"
SWEEP_NODE     = "sweep"
SWEEP_POINTS   = 100000      # points a session may take
FIRST_POINTS   = 2

# Direct iteration, gmin and source stepping stay on, the transient method is off.
FALLBACK_OFF = "optran 1 1 1 0 0 0"


def sweep_source():
    # drives a node of its own and nothing else
    return [f"{SWEEP_SOURCE} {SWEEP_NODE} 0 dc 0"]


class HeldSweep:
    """Operating points of one circuit at a series of source levels.

    The first point is found from nothing, as op finds it. Every later point
    starts Newton from the point before: the DC sweep of a source that drives
    nothing is paused after each point, the moved sources are altered by one
    fraction of their move, and the sweep takes one more point. A point whose
    Newton fails falls back to gmin and source stepping from nothing.
    """

    def __init__(self, session, levels, saves):
        self.session = session
        self.levels = dict(levels)
        # ngspice cannot index a vector of one point, so the first point is
        # taken twice.
        session.command([FALLBACK_OFF, "save " + " ".join([SWEEP_NODE, *saves]),
                         f"stop after {FIRST_POINTS}", f"dc {SWEEP_SOURCE} 0 {SWEEP_POINTS} 1"])
        self.points = FIRST_POINTS

    def move(self, levels):
        unknown = sorted(set(levels) - set(self.levels))
        if unknown:
            raise ValueError(f"{self.session.name}: no level held for {', '.join(unknown)}")
        moved = [name for name in levels if levels[name] != self.levels[name]]
        if not moved:
            return
        if self.points + len(RAMP) > SWEEP_POINTS:
            raise SimulationError(f"{self.session.name}: more than {SWEEP_POINTS} sweep points")
        lines = []
        for fraction in RAMP:
            for name in moved:
                start, end = self.levels[name], levels[name]
                lines.append(f"alter {name} dc={start + (end - start) * fraction:.9g}")
            lines.append("step")
        self.session.command(lines)
        self.points += len(RAMP)
        self.levels.update(levels)

    def read(self, lines):
        """Run lines at the last point, where 'last' indexes its values."""
        text = self.session.command([f"let held_points = length(v({SWEEP_NODE}))",
                                     "let last = held_points - 1", "print held_points", *lines])
        # A point that fails ends the sweep, and the next step starts a new
        # one, so only the count tells the last point from a stale one.
        points = ngspice.parse_figures(text, ["held_points"])["held_points"]
        if points != self.points:
            raise SimulationError(f"{self.session.name}: the sweep holds {points:g} points "
                                  f"where {self.points} were taken")
        return text
