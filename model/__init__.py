from .loop import DESIGN_FILTER, DESIGN_LOOP, FREF, Filter, Loop
from .step import linear_step, mismatch_pct, settle
from .trim import CalibrationError, band_search, chord_kvco, icp_for_kvco, operating_point, rows, tuning_curves
