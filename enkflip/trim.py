from . import MeasurementError

CODE_RESET = 24
CODE_MIN = 16
CODE_MAX = 47
# The benches' trim search starts here rather than at the reset code: the
# flip's optimum sits near the LC half period, pi sqrt(1 mH x 100 nF) = 31.4 us,
# and in the clean-clone sign-off run of commit 1e9983b all twelve trim searches
# from 24 (power and flip benches, every corner, VR = 1.5, 3.0 and 4.0 V) turned
# at 32, so 28 saves four one-flip runs a search and still walks up.
SEARCH_START = 28


def walk(step_after, start=CODE_RESET, runs=12):
    """The counter's own rule: from start, follow the sampled sign until it turns.

    step_after(code) runs one flip at that code and returns +1 where the
    counter would step up and -1 where it would step down. The result is the
    code at which the sign first turns, with the codes tried in order.
    """
    tried, code, last = [], start, None
    for _ in range(runs):
        step = step_after(code)
        if step not in (1, -1):
            raise MeasurementError(f"code {code}: a flip gave step {step!r}, not +1 or -1")
        tried.append((code, step))
        if last is not None and step != last:
            return code, tried
        if code + step < CODE_MIN or code + step > CODE_MAX:
            return code, tried
        last, code = step, code + step
    raise MeasurementError(f"the sign did not turn within {runs} runs: {tried}")


def step_from_codes(before, after):
    """Which way the counter moved in one flip, from the codes read before and after it."""
    if after == before + 1 or after == before == CODE_MAX:
        return 1
    if after == before - 1 or after == before == CODE_MIN:
        return -1
    raise MeasurementError(f"the code went from {before} to {after} in one flip")
