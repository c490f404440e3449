# Quasip loop model

from .design import fit_scaling, loop_figures
from .loop import bandwidth_figures, closed_loop, open_loop, open_loop_sampled, response, tz, wn, zeta
from .params import Loop, ModelError, parse_loop, read_loop
from .step import continuous_offsets, cycle_offsets, read_offsets, step_error_pct
from .settle import damping_terms, settle_cycles, settle_index
