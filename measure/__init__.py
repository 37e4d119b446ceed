# ============================================================================
# __init__.py  --  measurements on ngspice waveform records
# ============================================================================

from measure.waveform import MeasureError, Record, read

__all__ = ["MeasureError", "Record", "read"]
