# ============================================================================
# raw.py    ngspice raw files through spicelib
# ============================================================================
import re

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

# A plot whose header was written but whose data never was is dropped by
# RawRead without a word, so the headers are counted as well.
PLOT_HEADER = re.compile(rb"(?:^|\n)Plotname:")


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    @property
    def complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        key = name.lower()
        for index, variable in enumerate(self.names):
            if variable.lower() == key:
                return self.data[index]
        raise RawError(f"no vector {name} in plot {self.name} (has {', '.join(self.names)})")

    @property
    def scale(self):
        return self.data[0]


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            headers = len(PLOT_HEADER.findall(handle.read()))
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}")
    except (SpiceReadException, ValueError, IndexError, EOFError) as error:
        raise RawError(f"{path} is truncated or garbled: {error}")
    if headers == 0:
        raise RawError(f"{path} holds no plot")
    if raw.get_nr_plots() != headers:
        raise RawError(f"{path}: {headers} plot headers but {raw.get_nr_plots()} plots with data")

    plots = []
    for plot in raw.plots:
        names = plot.get_trace_names()
        flags = " ".join(plot.flags)
        is_complex = "complex" in plot.flags
        data = [np.asarray(plot.get_wave(name)) for name in names]
        data = [wave if is_complex else np.real(wave).astype(float) for wave in data]
        if any(wave.size != plot.nPoints for wave in data):
            raise RawError(f"{path}: plot {plot.get_plot_name()} is short of its {plot.nPoints} points")
        if not all(np.all(np.isfinite(wave)) for wave in data):
            raise RawError(f"{path}: plot {plot.get_plot_name()} holds non-finite values")
        plots.append(Plot(plot.get_plot_name(), flags, names, data))
    return plots


def read_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawError(f"{path} holds {len(plots)} plots, one expected")
    return plots[0]
