# ---------------------------------------------------------------------------
# __init__.py   Sizing of the cells and blocks from the tables
# ---------------------------------------------------------------------------

from finsizer.sizing.clock import corner_timing, drive_factor, tracking_time
from finsizer.sizing.common import (METHOD, NMOS, PMOS, SizingFailure, channel_terms, fingers, mobility_ratio,
                                    ron_curve, ron_plain, signal_points)
from finsizer.sizing.first_integrator import main, read_design, size_design
from finsizer.sizing.tgate import TGATE_DEVICES, TGATE_PORTS, gate_widths, size_gate, tgate_cell
