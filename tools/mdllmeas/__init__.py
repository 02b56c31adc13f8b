from .compare import step_error_pct
from .edges import rising_edges, time_above, time_mean
from .loop import measure_loop, phase_errors
from .record import MeasureError, Record, read_record
