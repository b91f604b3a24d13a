# ==============================================================================
# ripple.py   supply-ripple sidebands of the quadrature outputs
# ==============================================================================
"""Sidebands that a supply ripple puts beside the carrier.

Two estimates are made from one waveform. The spectrum is taken over a whole
number of ripple periods under a Blackman window, and each line's power is
summed over the window's main lobe (three bins each side), so that the ratio
of sideband to carrier does not depend on where the carrier falls between
bins. The modulation estimate fits the frequency from the zero-crossing times
and the amplitude from the cycle peaks with a sinusoid at the ripple
frequency, and builds both sidebands from the phase and amplitude modulation.
"""

import math
import sys
from dataclasses import dataclass

import numpy as np

from qvco import measure

LOBE_BINS = 3
MIN_PERIODS = 8
MIN_PERIODS_CROSSINGS = 3


@dataclass
class Modulation:
    carrier_hz: float
    deviation_hz: float       # peak frequency deviation at the ripple frequency
    depth: float              # peak amplitude modulation, a share of the amplitude
    phase_difference: float   # radians, frequency against amplitude modulation
    fm_phase: float = 0.0     # radians, frequency deviation against the supply ripple
    am_phase: float = 0.0     # radians, amplitude modulation against the supply ripple

    def sidebands_dbc(self, ripple_hz):
        """Lower and upper sideband against the carrier, in dBc."""
        beta = self.deviation_hz / ripple_hz
        pm = 0.5 * beta * np.exp(1j * self.phase_difference)
        am = 0.5 * self.depth
        upper = abs(pm + am)
        lower = abs(pm - am)
        return tuple(20 * math.log10(max(value, 1e-15)) for value in (lower, upper))

    def pm_dbc(self, ripple_hz):
        """Each sideband of the phase modulation alone, in dBc."""
        return 20 * math.log10(max(0.5 * self.deviation_hz / ripple_hz, 1e-15))

    def am_dbc(self):
        """Each sideband of the amplitude modulation alone, in dBc."""
        return 20 * math.log10(max(0.5 * self.depth, 1e-15))


def whole_periods(time, start, ripple_hz, minimum):
    """Window [start, start + n / ripple_hz] over the most whole ripple periods."""
    count = int(math.floor((time[-1] - start) * ripple_hz + 1e-9))
    if count < minimum:
        raise measure.MeasureError(f"{count} whole ripple periods after {start * 1e9:g} ns, {minimum} needed")
    return start, start + count / ripple_hz, count


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def windowed_power(time, signal, t0, t1, padding=1):
    """Power spectrum of signal over [t0, t1] on a uniform grid under a Blackman window."""
    mask = (time >= t0) & (time <= t1)
    step = float(np.median(np.diff(time[mask])))
    points = int(round((t1 - t0) / step))
    grid = t0 + np.arange(points) * (t1 - t0) / points
    values = np.interp(grid, time, signal)
    values = values - values.mean()
    return np.abs(np.fft.rfft(values * np.blackman(points), n=padding * points)) ** 2


def spectrum_sidebands(time, signal, start, ripple_hz, periods=MIN_PERIODS):
    """Lower and upper sideband at the ripple offset, in dBc, from a windowed spectrum."""
    t0, t1, count = whole_periods(time, start, ripple_hz, periods)
    spectrum = windowed_power(time, signal, t0, t1)

    carrier = int(np.argmax(spectrum))
    if carrier - count - LOBE_BINS < 1 or carrier + count + LOBE_BINS >= len(spectrum):
        raise measure.MeasureError("the sidebands fall outside the spectrum")

    def line(centre):
        return spectrum[centre - LOBE_BINS:centre + LOBE_BINS + 1].sum()

    reference = line(carrier)
    lower = 10 * math.log10(line(carrier - count) / reference)
    upper = 10 * math.log10(line(carrier + count) / reference)
    return lower, upper


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def _fit_sinusoid(times, values, ripple_hz):
    """Mean, slope and complex amplitude of values at the ripple frequency."""
    centred = times - times.mean()
    omega = 2 * math.pi * ripple_hz
    matrix = np.column_stack([np.ones_like(times), centred, np.cos(omega * times), np.sin(omega * times)])
    (mean, _, a, b), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    # a cos(wt) + b sin(wt) = |c| cos(wt + angle(c)) with c = a - jb
    return mean, complex(a, -b)


def ripple_amplitude(time, signal, start, ripple_hz, periods=MIN_PERIODS_CROSSINGS):
    """Peak of the component of signal at the ripple frequency over whole periods after start."""
    t0, t1, _ = whole_periods(time, start, ripple_hz, periods)
    mask = (time >= t0) & (time <= t1)
    if mask.sum() < 16:
        raise measure.MeasureError("too few samples for the ripple fit")
    _, amplitude = _fit_sinusoid(time[mask], signal[mask], ripple_hz)
    return abs(amplitude)


def crossing_modulation(time, signal, start, ripple_hz, periods=MIN_PERIODS_CROSSINGS):
    """Frequency and amplitude modulation at the ripple frequency from the cycles of signal."""
    t0, t1, _ = whole_periods(time, start, ripple_hz, periods)
    rising = measure.rising_crossings(time, signal, t0)
    falling = measure.rising_crossings(time, -signal, t0)
    rising, falling = rising[rising <= t1], falling[falling <= t1]
    if len(rising) < 8 or len(falling) < 8:
        raise measure.MeasureError("too few cycles for the modulation fit")

    # frequency over each half cycle, placed at its middle
    edges = np.sort(np.concatenate([rising, falling]))
    middles = 0.5 * (edges[1:] + edges[:-1])
    frequencies = 0.5 / np.diff(edges)
    carrier, deviation = _fit_sinusoid(middles, frequencies, ripple_hz)

    # amplitude from the half-swing of each cycle
    peaks, times = [], []
    for left, right in zip(rising[:-1], rising[1:]):
        window = (time >= left) & (time <= right)
        if window.sum() < 4:
            raise measure.MeasureError("cycles with fewer than four samples")
        peaks.append(0.5 * (signal[window].max() - signal[window].min()))
        times.append(0.5 * (left + right))
    amplitude, swing = _fit_sinusoid(np.array(times), np.array(peaks), ripple_hz)

    # the supply ripple is sin(wt) from t = 0, whose complex amplitude is -j
    return Modulation(carrier, abs(deviation), abs(swing) / amplitude,
                      float(np.angle(deviation) - np.angle(swing)) if abs(swing) > 0 else 0.0,
                      float(np.angle(deviation * 1j)), float(np.angle(swing * 1j)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = """usage: python3 -m qvco.ripple FILE [options]
  --i P,N          I output vectors (default ioutp,ioutn)
  --q P,N          Q output vectors (default qoutp,qoutn)
  --settle NS      start of the window (default 30)
  --ripple-mhz F   ripple frequency (default 20)
  --ripple-mv A    peak ripple on the supply, for the pushing figure (default 10)
"""


def report(waves, settle, ripple_hz, ripple_v, pairs, spectrum=True):
    """Figures of the larger sideband over the I and Q outputs.

    The deviation and depth are the larger of I and Q each, so that the
    phase and amplitude parts of the sideband can be told apart. Without the
    spectrum, spur_dbc is left out and the record may be shorter.
    """
    time = waves["time"]
    spectral, crossing, fits = [], [], []
    for plus, minus in pairs:
        signal = measure.differential(waves, plus, minus)
        if spectrum:
            spectral.append(max(spectrum_sidebands(time, signal, settle, ripple_hz)))
        modulation = crossing_modulation(time, signal, settle, ripple_hz)
        crossing.append(max(modulation.sidebands_dbc(ripple_hz)))
        fits.append(modulation)
    frequency = max(fits, key=lambda fit: fit.deviation_hz)
    amplitude = max(fits, key=lambda fit: fit.depth)
    figures = {"spur_dbc": measure.worst(spectral, lowest=False)} if spectrum else {}
    return figures | {
        "f_mhz": fits[0].carrier_hz / 1e6,
        "spur_crossings_dbc": measure.worst(crossing, lowest=False),
        "kpush_20mhz_mhz_per_v": frequency.deviation_hz / ripple_v / 1e6,
        "deviation_khz": frequency.deviation_hz / 1e3,
        "fm_phase_deg": math.degrees(frequency.fm_phase),
        "am_pct": amplitude.depth * 100,
        "am_phase_deg": math.degrees(amplitude.am_phase),
        "pm_dbc": frequency.pm_dbc(ripple_hz),
        "am_dbc": amplitude.am_dbc(),
    }


def main(argv=None):
    parsed = measure.parse_arguments(sys.argv[1:] if argv is None else argv,
                                     {"--i": "ioutp,ioutn", "--q": "qoutp,qoutn", "--settle": "30",
                                      "--ripple-mhz": "20", "--ripple-mv": "10"})
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    path, options = parsed
    try:
        waves = measure.read_wrdata(path)
        figures = report(waves, float(options["--settle"]) * 1e-9, float(options["--ripple-mhz"]) * 1e6,
                         float(options["--ripple-mv"]) * 1e-3,
                         [options["--i"].split(","), options["--q"].split(",")])
    except (measure.MeasureError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
