"""Histograms of signed errors"""

import numpy as np


def counts(percents, edges):
    """Counts of values in % over the bins of edges, below the first edge first; low <= value < high."""
    found = [0] * (len(edges) + 1)
    for value in percents:
        found[int(np.searchsorted(edges, value, side="right"))] += 1
    return found


def labels(edges):
    names = [f"below {edges[0]:g}"]
    names += [f"{low:g} to {high:g}" for low, high in zip(edges, edges[1:])]
    return names + [f"{edges[-1]:g} and above"]


def draw(axes, series, edges, xlabel, ylabel, title, legend_outside=False):
    """One panel of step histograms, one for each (label, counts) of series."""
    names = labels(edges)
    positions = np.arange(len(names) + 1) - 0.5
    for label, found in series:
        axes.stairs(found, positions, label=label, linewidth=1.5)
    axes.set_xticks(np.arange(len(names)), names, rotation=45, ha="right")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    if legend_outside:
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize="small")
    else:
        axes.legend(loc="upper right")
