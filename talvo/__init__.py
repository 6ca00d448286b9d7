# =============================================================================
# __init__.py : talvo measurement package
# =============================================================================

from talvo.waveform import MeasurementError, read_table

__all__ = ["MeasurementError", "read_table"]
