"""Clock-recovery figures of a transistor lane run."""
import numpy as np

UI = 62.5e-12
TOLERANCE_UI = 0.1


class CdrError(ValueError):
    pass


def settled_ui(edges, start, ui=UI, final_edges=100, tolerance=TOLERANCE_UI, average_edges=1):
    """UI after which the ring's phase against the data grid stays within tolerance of its end value.

    edges are the ring's rising crossings (one every two UI at half rate), start the time of
    the first data bit at the sampler. With average_edges above 1 the phase is first averaged
    over that many edges, so a bang-bang loop's dither around its lock point does not count as
    settling. Returns None when the phase is still moving at the end.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < final_edges + average_edges + 1:
        raise CdrError(f"need more than {final_edges + average_edges} ring edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise CdrError("ring edges must be finite and rising")
    if int(average_edges) != average_edges or average_edges < 1:
        raise CdrError(f"average over {average_edges!r} edges")
    phase = np.unwrap(((edges - start) / ui % 2.0) * np.pi) / np.pi
    final = float(np.mean(phase[-final_edges:]))

    # a window's average belongs to its last edge
    average = np.convolve(phase, np.ones(average_edges) / average_edges, mode="valid")
    outside = np.nonzero(np.abs(average - final) > tolerance)[0]
    if outside.size == 0:
        return 0
    last = int(outside[-1]) + average_edges - 1
    if last >= edges.size - final_edges:
        return None
    return int(round((edges[last + 1] - start) / ui))


def frequency(edges):
    """Mean frequency of a run of rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise CdrError("need at least three edges")
    return (edges.size - 1) / (edges[-1] - edges[0])
