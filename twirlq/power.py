"""Average power drawn from a supply source over a window."""

import numpy as np


class PowerError(ValueError):
    pass


def average_power(time, voltage, branch_current, start, stop):
    """Mean power delivered by a supply between start and stop.

    branch_current is ngspice's current through the voltage source, which is
    negative while the source delivers power, so it is negated here.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    current = np.asarray(branch_current, dtype=float)
    if current.shape != time.shape:
        raise PowerError("current and time differ in length")
    if not stop > start:
        raise PowerError("the power window is empty")
    if start < time[0] or stop > time[-1]:
        raise PowerError("the power window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([np.interp([start], time, voltage), voltage[inside],
                        np.interp([stop], time, voltage)])
    i = np.concatenate([np.interp([start], time, current), current[inside],
                        np.interp([stop], time, current)])
    energy = np.trapezoid(-v * i, t)
    return energy / (stop - start)
