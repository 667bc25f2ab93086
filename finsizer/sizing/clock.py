# ---------------------------------------------------------------------------
# clock.py   Clock timing of the branch at each corner
# ---------------------------------------------------------------------------

from finsizer import equations
from finsizer.errors import FinsizerError
from finsizer.sizing.common import METHOD, NMOS, PMOS

DRIVE_LENGTH = 0.35       # um, the shortest length of the tables
DRIVE_FINGER = 4.0        # um, a finger width of the tables


def tracking_time(timing, corner):
    """Tracking time of F1d at a corner of the clock timing, by equation 14 (the generator's own
    prediction where the timing has one)."""
    if corner not in timing["corners"]:
        raise FinsizerError(f"the clock timing has no corner {corner!r}")
    slow = timing["corners"][corner]
    if "t_track_ns" in slow:
        return slow["t_track_ns"] * 1e-9
    edge = slow["edge_ns"] * 1e-9
    return equations.settle_time(timing["period_ns"] * 1e-9, slow["t_nol_ns"] * 1e-9, edge, edge)


def drive_factor(tables, corner, reference):
    """Delay of a gate at a corner against the reference corner, from VDD / I_on of the tables.

    A CMOS gate's delay and edges scale with C VDD / I_on. The slower of the
    NMOS and the PMOS sets the factor, because a phase needs both edges.
    """
    def delay(model, entry):
        table = tables(model, entry.name, DRIVE_FINGER)
        on = abs(float(table.lookup("id", L=DRIVE_LENGTH, VGS=entry.vdd, VDS=entry.vdd, VSB=0.0, method=METHOD)))
        return entry.vdd / on

    return max(delay(model, corner) / delay(model, reference) for model in (NMOS, PMOS))


def corner_timing(tables, design, corners):
    """Delay and edges at every corner scaled from the typical ones: the first guess of the generator's."""
    clock = design["clock"]
    reference = corners[0]
    timing = {}
    for corner in corners:
        factor = drive_factor(tables, corner, reference)
        delay, edge = clock["delay_ns"] * factor, clock["edge_ns"] * factor
        t_nol = equations.nonoverlap(delay, edge, clock["gap_ns"])
        timing[corner.name] = {"factor": round(factor, 4), "delay_ns": round(delay, 4), "edge_ns": round(edge, 4),
                               "gap_ns": clock["gap_ns"], "t_nol_ns": round(t_nol, 4)}
    return {"period_ns": 1e3 / clock["frequency_mhz"], "reference": reference.name, "corners": timing}
