class MeasurementError(Exception):
    """A figure that can't be measured from what was given."""


class BadRecord(MeasurementError):
    """Missing, garbled, non-finite or badly ordered input."""


class OutOfRange(MeasurementError):
    """The data doesn't cover the frequencies or times asked for."""


class NoCompression(MeasurementError):
    """The sweep doesn't show a 1 dB compression point that can be trusted."""


class NotSettled(MeasurementError):
    """A transient record never settles within its limit."""
