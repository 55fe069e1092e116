"""Measurement errors."""


class MeasurementError(Exception):
    """A waveform or window from which no figure can be taken."""


class NotSettled(MeasurementError):
    """The waveform is still outside its band at the end of the window.

    The window length in seconds is kept in ``window``, so the caller can
    print it as a lower bound on the settling time.
    """

    def __init__(self, window, message=None):
        self.window = window
        super().__init__(message or f"not settled within the {window:.6g} s window")
