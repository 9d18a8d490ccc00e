import numpy as np

from lib.measure import crossings, phase_lead_deg, quadrature_mode


def _circular_mean_deg(angles):
    mean = np.angle(np.mean(np.exp(1j * np.radians(angles))), deg=True)
    return 180.0 if mean == -180.0 else float(mean)


def _pair_edges(t, v_i, v_q, edge, least):
    i_edges = crossings(t, v_i, 0.0, edge)
    q_edges = crossings(t, v_q, 0.0, edge)
    if min(i_edges.size, q_edges.size) < least:
        raise ValueError(f"{i_edges.size} I and {q_edges.size} Q {edge} crossings, needs at least {least} of each")
    return i_edges, q_edges


def iq_lead_deg(t, v_i, v_q, least=4):
    """Phase by which differential I leads differential Q, from both zero crossings.

    The rising and falling phases are averaged, so a duty-cycle error on one side, which moves its two
    crossings in opposite directions, does not read as a phase error.
    """
    leads = [phase_lead_deg(*_pair_edges(t, v_i, v_q, edge, least)) for edge in ("rise", "fall")]
    return _circular_mean_deg(leads)


def iq_mode(t, v_i, v_q, least=4):
    """+1 for I leading Q by about 90 degrees on every cycle, -1 for Q leading, 0 otherwise."""
    return quadrature_mode(*_pair_edges(t, v_i, v_q, "rise", least))


def quadrature_error_deg(lead_deg):
    """Deviation of an I-to-Q lead from 90 degrees, wrapped to (-180, 180]."""
    if not np.isfinite(lead_deg):
        raise ValueError("the lead is not a finite number")
    error = (lead_deg - 90.0 + 180.0) % 360.0 - 180.0
    return 180.0 if error == -180.0 else float(error)


def worst_error(errors):
    """Key and signed value of the error with the largest magnitude."""
    if not errors:
        raise ValueError("no errors to choose from")
    values = {key: float(value) for key, value in errors.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("an error is not a finite number")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]
