"""Symbol stream comparison"""

import numpy as np


def _as_symbols(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional stream")
    if not np.isin(array, (-1, 0, 1)).all():
        raise ValueError(f"{name} holds values other than -1, 0 and +1")
    return array.astype(np.int8)


def align_and_count(sent, received, min_latency, max_latency, bubbles=None,
                    min_compared=1):
    """Find the latency that best aligns received with sent and count errors.

    received[i] is compared with sent[i - latency] for min_latency <=
    latency <= max_latency, over every i where both exist. The latency with
    the fewest errors wins, the smaller one on a tie. A flagged bubble is
    an error whatever its symbol.
    """
    sent = _as_symbols(sent, "sent")
    received = _as_symbols(received, "received")
    if bubbles is None:
        bubbles = np.zeros(len(received), dtype=bool)
    else:
        bubbles = np.asarray(bubbles)
        if bubbles.shape != received.shape or not np.isin(bubbles, (0, 1)).all():
            raise ValueError("bubbles must be one 0/1 flag per received symbol")
        bubbles = bubbles.astype(bool)
    if min_latency > max_latency:
        raise ValueError(f"empty latency range {min_latency}..{max_latency}")
    if min_compared < 1:
        raise ValueError(f"min_compared must be at least 1, got {min_compared}")

    best = None
    for latency in range(min_latency, max_latency + 1):
        # find the received indices whose sent partner exists
        first = max(0, latency)
        last = min(len(received), len(sent) + latency)
        compared = last - first
        if compared < min_compared:
            continue
        window = slice(first, last)
        partner = slice(first - latency, last - latency)
        wrong = (received[window] != sent[partner]) | bubbles[window]
        errors = int(np.count_nonzero(wrong))
        if best is None or errors < best["errors"]:
            best = {"latency": latency, "errors": errors, "compared": compared}

    if best is None:
        raise ValueError(f"no latency in {min_latency}..{max_latency} leaves "
                         f"{min_compared} compared symbols")
    return best


def slicer_errors(model, transistor):
    """Each slicer's height and margin error of the model against the transistor lane, in percent.

    Both map each slicer to (eye height, threshold margin) in mV at the same codes. A height error
    is taken against the transistor eye's height, and a margin error against half of it, the
    largest margin that eye allows.
    """
    if not transistor or set(model) != set(transistor):
        raise ValueError("model and transistor figures must name the same slicers")
    errors = {}
    for slicer in sorted(transistor):
        values = [float(x) for x in (*model[slicer], *transistor[slicer])]
        if len(values) != 4 or not np.isfinite(values).all():
            raise ValueError(f"slicer {slicer} needs a finite height and margin on both sides")
        model_height, model_margin, height, margin = values
        if height <= 0:
            raise ValueError(f"the transistor eye of slicer {slicer} is closed at its sampling instant")
        errors[slicer] = {"height": 100 * abs(model_height - height) / height,
                          "margin": 100 * abs(model_margin - margin) / (height / 2)}
    return errors


def model_error_pct(model, transistor):
    """Error of the model against the transistor lane at the slicers' own decision instants.

    Returns the worse of every slicer's height and margin errors (slicer_errors()) in percent,
    which slicer and figure set it, and the worst height and margin errors.
    """
    errors = slicer_errors(model, transistor)
    worst = max(((error, slicer, figure) for slicer, pair in errors.items() for figure, error in pair.items()),
                key=lambda entry: entry[0])
    return {"error_pct": worst[0], "slicer": worst[1], "figure": worst[2],
            "height_pct": max(pair["height"] for pair in errors.values()),
            "margin_pct": max(pair["margin"] for pair in errors.values())}
