"""Figures of many points folded into Liberty tables."""

from .ngspice import CharError


def worst(values, context):
    """The greatest value and its label from [(label, value)], or CharError on none."""
    if not values:
        raise CharError(f"{context}: no value to choose from")
    label, value = values[0]
    for other_label, other in values[1:]:
        if other > value:
            label, value = other_label, other
    return value, label


def least(values, context):
    value, label = worst([(label, -value) for label, value in values], context)
    return -value, label


def grid(points, index_1, index_2, key_1, key_2, pick, context):
    """A 2-D table: rows over index_1, columns over index_2, each cell pick([(label, value)]).

    points: [(keys, label, value)]; pick is worst or least. Returns (table, labels)."""
    table, labels = [], []
    for first in index_1:
        row, row_labels = [], []
        for second in index_2:
            chosen = [(label, value) for keys, label, value in points
                      if keys[key_1] == first and keys[key_2] == second]
            value, label = pick(chosen, f"{context} at {key_1} {first:g}, {key_2} {second:g}")
            row.append(value)
            row_labels.append(label)
        table.append(row)
        labels.append(row_labels)
    return table, labels


def check_delay(value, name, context, limit=20e-9):
    """A delay or slew must be positive and below the run's window."""
    if not 0 < value < limit:
        raise CharError(f"{context}: {name} {value:g} s is outside (0, {limit:g}) s")
    return value


def charge_over_swing(charge, vdd, rising, context):
    """Capacitance from the charge a source gave over one edge; the sign must match the edge."""
    if (charge > 0) if rising else (charge < 0):
        raise CharError(f"{context}: charge {charge:g} C has the wrong sign for a {'rising' if rising else 'falling'} edge")
    return abs(charge) / vdd


def internal_energy(supply_charge, vdd, leakage, window, load_charged):
    """Energy from VDD over a window, less leakage and the load's C V^2 where VDD charged it.

    supply_charge is ngspice's integral of i(vvdd), negative while VDD delivers. One edge can
    give a negative figure, when its coupling pushes charge back into VDD that the other edge
    draws again, so only a pair of edges is checked (check_energy_pair)."""
    return -supply_charge * vdd - leakage * window - load_charged * vdd * vdd


def check_energy_pair(rise, fall, context, floor=-1e-16):
    """A rise and a fall together must not give energy back beyond the run's accuracy (0.1 fJ)."""
    if rise + fall < floor:
        raise CharError(f"{context}: rise plus fall energy {rise + fall:g} J is negative")
    return rise + fall
