"""Agreement of the model with a transistor run on the loop's response from the same start.

Both responses are the phase error e in UI at each reference cycle over the same cycles: from
the cycle at which FCW takes its quarter step at the 10 MHz setting in the settling run, and from
the aligning cycle of the whole transistor top started off lock. The figure is

    agree_pct = 100 * max_k |e_model[k] - e_run[k]| / max_k |e_run[k]|

over that window: the largest difference between the two responses as a percentage of the
transistor run's peak response. 0 is exact agreement, and the specification's limit is 20.
"""

import numpy as np

LEAST_CYCLES = 20     # a step window shorter than this cannot show the settling tail
LEAST_PEAK_UI = 0.1   # a run that never left the quantiser's level shows no response


class AgreementError(ValueError):
    pass


def response(values, name, least_cycles=LEAST_CYCLES):
    """A phase-error response as a 1-D float array, refused when missing, short or garbled."""
    if values is None:
        raise AgreementError(f"{name} response is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise AgreementError(f"{name} response is not a list of numbers") from exc
    if array.ndim != 1:
        raise AgreementError(f"{name} response must be one-dimensional, got shape {array.shape}")
    if array.size < least_cycles:
        raise AgreementError(f"{name} response has {array.size} cycles, need {least_cycles}")
    if not np.all(np.isfinite(array)):
        raise AgreementError(f"{name} response has a non-finite value")
    return array


def agree_pct(run, model, least_cycles=LEAST_CYCLES):
    """The agreement figure of the module's definition; run is the transistor run's response.

    A shorter window than the step response's may be allowed, down to two cycles.
    """
    if isinstance(least_cycles, bool) or not isinstance(least_cycles, int) or least_cycles < 2:
        raise AgreementError(f"a window needs at least two cycles, got {least_cycles!r}")
    run = response(run, "transistor run", least_cycles)
    model = response(model, "model", least_cycles)
    if run.size != model.size:
        raise AgreementError(f"the responses cover {run.size} and {model.size} cycles; one was cut")
    peak = float(np.max(np.abs(run)))
    if peak < LEAST_PEAK_UI:
        raise AgreementError(f"the transistor run's peak response is {peak:.3f} UI, below {LEAST_PEAK_UI}")
    return 100.0 * float(np.max(np.abs(model - run))) / peak
