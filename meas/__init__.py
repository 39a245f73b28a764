"""amaquad measurements: the fits, spectra, settling and averages that the benches print.

Each module reads the samples that a bench wrote and prints `name = number` lines; each function
raises MeasureError on input it can't measure, so a bench never prints a figure from bad data.
"""


class MeasureError(ValueError):
    """The input can't give the figure (missing, too short, garbled, or with no ringing to fit)."""
