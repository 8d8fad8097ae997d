class MeasurementError(Exception):
    """A waveform or result that cannot give a trustworthy figure."""
