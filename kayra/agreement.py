"""Agreement of the model with a transistor run on the loop's response to a command-word step.

Both responses are the phase error e in UI at each reference cycle, counted from the cycle at
which FCW steps from 16 to 16.25 at the 10 MHz setting, over the same number of cycles. The
figure is

    agree_pct = 100 * max_k |e_model[k] - e_run[k]| / max_k |e_run[k]|

over that window: the largest difference between the two responses as a percentage of the
transistor run's peak response. 0 is exact agreement, and the specification's limit is 20.
"""

import numpy as np

LEAST_CYCLES = 20     # a step window shorter than this cannot show the settling tail
LEAST_PEAK_UI = 0.1   # a run that never left the quantiser's level shows no response


class AgreementError(ValueError):
    pass


def response(values, name):
    """A phase-error response as a 1-D float array, refused when missing, short or garbled."""
    if values is None:
        raise AgreementError(f"{name} response is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise AgreementError(f"{name} response is not a list of numbers") from exc
    if array.ndim != 1:
        raise AgreementError(f"{name} response must be one-dimensional, got shape {array.shape}")
    if array.size < LEAST_CYCLES:
        raise AgreementError(f"{name} response has {array.size} cycles, need {LEAST_CYCLES}")
    if not np.all(np.isfinite(array)):
        raise AgreementError(f"{name} response has a non-finite value")
    return array


def agree_pct(run, model):
    """The agreement figure of the module's definition; run is the transistor run's response."""
    run = response(run, "transistor run")
    model = response(model, "model")
    if run.size != model.size:
        raise AgreementError(f"the responses cover {run.size} and {model.size} cycles; one was cut")
    peak = float(np.max(np.abs(run)))
    if peak < LEAST_PEAK_UI:
        raise AgreementError(f"the transistor run's peak response is {peak:.3f} UI, below {LEAST_PEAK_UI}")
    return 100.0 * float(np.max(np.abs(model - run))) / peak
