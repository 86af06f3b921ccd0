"""Error raised by every measurement that cannot give a trustworthy figure."""


class MeasurementError(Exception):
    pass
