from .errors import BadRecord, MeasurementError, NoCompression, NotSettled, OutOfRange

__all__ = ["BadRecord", "MeasurementError", "NoCompression", "NotSettled", "OutOfRange"]
