"""Cycle model of the delta-sigma current loop.

Each clock period the quantizer picks level k, the number of thresholds below the integrator output u.
The electrode then sees rail k through its switch, the series resistance and the sense conductance G:

    I(t) = (k vtop/6 - Vdl) / R exp(-t / (R Cdl)),   R = Rs + Ron,k + 1/G

for the conducting part of the period (the dead time excluded). The integrator is inverting:

    du = (T (vref + Vos) - Q/G) / (R2 Cint)

where Q is the charge of the period, which also charges the double layer by Q/Cdl. u stays within the amplifier's
output range, taken as the supplies, which only a loop far from its target reaches.
"""

from dataclasses import dataclass

import numpy as np
from scipy import fft

LEVELS = 7
# the sequencer's SWING_CYCLES: alternating swings of three levels or more in a row that end a pulse. Two is the
# count that the loop at 300 ohm and cint 0 (gain 3.4 to 4.2) reaches at every corner, and that no entry of the
# electrode table reaches
SWING_CYCLES = 2
SWING_LEVELS = 3


@dataclass
class Loop:
    conductance: float
    cint: float
    thresholds: tuple = (0.6, 0.75, 0.9, 1.05, 1.2, 1.35)
    switch_resistance: tuple = (50.0,) * LEVELS
    rail_top: float = 4.5
    vref: float = 0.2
    offset: float = 0.0
    series_resistance: float = 1.8e3
    double_layer: float = 1e-6
    r2: float = 200e3
    period: float = 500e-9
    dead_time: float = 0.0
    output_range: tuple = (0.0, 1.8)

    def __post_init__(self):
        if len(self.thresholds) != LEVELS - 1 or list(self.thresholds) != sorted(self.thresholds):
            raise ValueError("six thresholds in rising order are needed")
        if len(self.switch_resistance) != LEVELS:
            raise ValueError("a switch resistance for each of the seven rails is needed")
        if self.conductance <= 0 or self.cint <= 0 or not 0 <= self.dead_time < self.period:
            raise ValueError("conductance and cint must be positive, and the dead time inside the period")

    def vstart(self, start):
        """Half a threshold step below threshold start (1 to 6)."""
        step = (self.thresholds[-1] - self.thresholds[0]) / (LEVELS - 2)
        return self.thresholds[start - 1] - step / 2


@dataclass
class Record:
    levels: np.ndarray
    currents: np.ndarray

    def average(self):
        return float(np.mean(self.currents))


def run(loop, cycles, start=None, u0=None, vdl0=0.0, vref=None):
    """Simulate cycles clock periods. vref may be a constant or one value a cycle."""
    if u0 is None:
        u0 = loop.vstart(start if start is not None else 1)
    references = np.broadcast_to(np.asarray(loop.vref if vref is None else vref, float), (cycles,))
    thresholds = np.asarray(loop.thresholds)
    conducting = loop.period - loop.dead_time
    u, vdl = u0, vdl0
    levels = np.empty(cycles, int)
    currents = np.empty(cycles)
    for n in range(cycles):
        level = int(np.count_nonzero(u > thresholds))
        resistance = loop.series_resistance + loop.switch_resistance[level] + 1 / loop.conductance
        drive = level * loop.rail_top / (LEVELS - 1) - vdl
        charge = loop.double_layer * drive * -np.expm1(-conducting / (resistance * loop.double_layer))
        vdl += charge / loop.double_layer
        u += (loop.period * (references[n] + loop.offset) - charge / loop.conductance) / (loop.r2 * loop.cint)
        u = min(max(u, loop.output_range[0]), loop.output_range[1])
        levels[n], currents[n] = level, charge / loop.period
    return Record(levels, currents)


def loop_gain(loop, level=None):
    """Change of u in one period for one rail step, in threshold steps (best near 1, stable below 2)."""
    step = (loop.thresholds[-1] - loop.thresholds[0]) / (LEVELS - 2)
    ron = np.mean(loop.switch_resistance) if level is None else loop.switch_resistance[level]
    r1 = 1 / loop.conductance
    total = r1 + loop.series_resistance + ron
    return loop.period * loop.rail_top / (LEVELS - 1) * (r1 / total) / (loop.r2 * loop.cint * step)


def swing_count(levels):
    """The sequencer's swing count after each level: alternating changes of SWING_LEVELS or more in a row.

    A change of SWING_LEVELS or more adds one when the change before was one too and of the other sign, and
    otherwise starts the count at 1; any smaller change clears it.
    """
    change = np.diff(np.asarray(levels, int))
    counts = np.zeros(change.size, int)
    for n, step in enumerate(change):
        if abs(step) < SWING_LEVELS:
            continue
        alternating = n > 0 and counts[n - 1] > 0 and np.sign(step) != np.sign(change[n - 1])
        counts[n] = counts[n - 1] + 1 if alternating else 1
    return counts


def choose_cint(gain_at_cint0, ceiling=1.2):
    """The smallest cint (0 to 15) that brings the loop gain to ceiling or below, Cint being (1 + cint) units."""
    if gain_at_cint0 <= 0:
        raise ValueError("the loop gain must be positive")
    return int(min(max(np.ceil(gain_at_cint0 / ceiling - 1e-9), 1), 16)) - 1


def choose_start(loop, current):
    """Threshold above the electrode voltage that the current needs, ceil(V / rail step), 1 to 6."""
    rail_step = loop.rail_top / (LEVELS - 1)
    ron = np.mean(loop.switch_resistance)
    voltage = current * (loop.series_resistance + ron + 1 / loop.conductance)
    return int(min(max(np.ceil(voltage / rail_step), 1), LEVELS - 1))


def sense_peaks(loop, record):
    """Sense voltage at the start of each period, I R1 with the cycle's current taken at its start."""
    ron = np.asarray(loop.switch_resistance)[record.levels]
    total = loop.series_resistance + ron + 1 / loop.conductance
    rail_step = loop.rail_top / (LEVELS - 1)
    # the double layer's voltage before the period, from the charge so far
    charge = np.concatenate([[0.0], np.cumsum(record.currents * loop.period)[:-1]])
    drive = record.levels * rail_step - charge / loop.double_layer
    return drive / total / loop.conductance


def sine_snr(loop, stimuli=16, cycles=512, band=10e3, amplitude=0.1, start=1):
    """SNR of a raised-cosine vref at the loop's code, from stimuli played back to back.

    Each stimulus starts with a discharged electrode and the integrator at a level spread evenly over one
    threshold step below threshold start, so the quantization noise differs from stimulus to stimulus and
    fills the band, as it does on a part whose integrator resets at random points of its step.
    """
    step = (loop.thresholds[-1] - loop.thresholds[0]) / (LEVELS - 2)
    phase = 2 * np.pi * np.arange(cycles) / cycles
    # a cycle's vref is the average of the cosine over that cycle
    width = 2 * np.pi / cycles
    reference = amplitude * (1 - np.sinc(width / (2 * np.pi)) * np.cos(phase + width / 2))
    record = []
    for index in range(stimuli):
        u0 = loop.thresholds[start - 1] - step * (index + 0.5) / stimuli
        record.append(run(loop, cycles, u0=u0, vref=reference).currents)
    current = np.concatenate(record)
    return spectrum_snr(current, loop.period, stimuli, band)


def spectrum_snr(samples, period, fundamental_bin, band):
    """SNR in dB of a coherent record: the fundamental's own bin against every other bin up to band, DC excluded."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 4 * fundamental_bin:
        raise ValueError("the record is too short for its fundamental")
    power = np.abs(fft.rfft(samples)) ** 2
    resolution = 1 / (samples.size * period)
    last = int(np.floor(band / resolution + 1e-9))
    if last <= fundamental_bin:
        raise ValueError("the band does not reach past the fundamental")
    noise = np.sum(power[1:last + 1]) - power[fundamental_bin]
    if noise <= 0:
        return float("inf")
    return float(10 * np.log10(power[fundamental_bin] / noise))
