"""Channel SFDR and ripple testbenches"""

import math
import sys
from typing import NamedTuple

import numpy as np

from cerise_shift.channel import MissingCycle, held_outputs, run_length_ps
from cerise_shift.figures import DataError, run_command


class Record(NamedTuple):
    """Sampled record of a bench, the cycles ahead of it and the bins of its tones"""

    points: int
    tone_bin: int
    ripple_bin: int = 0
    warm_up: int = 1


SFDR = Record(points=64, tone_bin=29)
RIPPLE = Record(points=32, tone_bin=15, ripple_bin=3)

# A coherent tone puts all of its power in one bin, and a tone half a bin off puts about half of it there.
# Refuse a record whose tone bin holds less than this fraction of the non-DC power.
COHERENT_FRACTION = 0.9

# differential output amplitude of 0 dBFS, in V
FULL_SCALE = 1.0

# level of the 0 degree code at full scale, and how far below it the spur is still measured
EXPECTED_FUNDAMENTAL_DBFS = 0.0

# sample rate and supply ripple of the ripple benches, for the edge shift that a spur implies
SAMPLE_RATE = 50e6
RIPPLE_MV = 100.0
FUNDAMENTAL_TOLERANCE_DB = 1.0

# read amplitudes below 1 pV as 1 pV, so that an ideal record gives a large, finite figure
AMPLITUDE_FLOOR = 1e-12

DATA_FILES = {"sfdr": "sfdr.txt", "ripple": "ripple.txt", "ripple_hv": "ripple_hv.txt"}

COLUMNS = {bench: ("time", "v(clk)", "v(op)", "v(on)") for bench in DATA_FILES}


class Spur(NamedTuple):
    db: float
    bin: int


class SineFit(NamedTuple):
    """Least-squares fit of offset + amplitude cos(2 pi bin n / points + phase)"""

    amplitude: float
    phase: float
    offset: float
    residual: float


# spectra

def spectrum(record, points):
    """One-sided amplitude spectrum of bins 0 to points / 2, where a coherent sine of amplitude A reads A"""
    if points < 2 or points & (points - 1):
        raise ValueError(f"a {points}-point FFT is not a power of two")
    record = np.asarray(record, dtype=float)
    if record.shape != (points,):
        raise DataError(f"a record of {record.size} samples for a {points}-point FFT")
    if not np.all(np.isfinite(record)):
        raise DataError("the record holds nan or inf")

    # double every bin that has an image, which DC and the Nyquist bin do not
    amplitude = np.abs(np.fft.rfft(record)) / points
    amplitude[1:-1] *= 2
    return amplitude


def coherent(record, bin, points):
    """Fraction of the non-DC power in the tone bin, refusing a tone that is not coherent"""
    if not 0 < bin < points // 2:
        raise ValueError(f"bin {bin} is not between DC and the Nyquist bin of a {points}-point FFT")
    amplitude = spectrum(record, points)
    variance = float(np.var(record))
    fraction = amplitude[bin] ** 2 / 2 / variance if variance > 0 else 0.0
    if fraction < COHERENT_FRACTION:
        raise DataError(f"bin {bin} holds {fraction:.1%} of the non-DC power, less than the "
                        f"{COHERENT_FRACTION:.0%} of a coherent tone")
    return fraction


def alias(bin, points):
    """Bin of a frequency, in units of the bin width, once sampled and folded into 0 to points / 2"""
    folded = bin % points
    return min(folded, points - folded)


def dbfs(amplitude, full_scale=FULL_SCALE):
    return 20 * math.log10(max(amplitude, AMPLITUDE_FLOOR) / full_scale)


def sfdr_db(record, bin, points):
    """Fundamental over the largest other bin from 1 to points / 2, in dB, with the bin of that spur"""
    amplitude = np.maximum(spectrum(record, points), AMPLITUDE_FLOOR)

    # mask DC and the fundamental
    others = amplitude.copy()
    others[[0, bin]] = 0.0
    spur_bin = int(np.argmax(others))
    return Spur(20 * math.log10(amplitude[bin] / amplitude[spur_bin]), spur_bin)


def spur_dbfs(record, tone_bin, ripple_bin, points, full_scale=FULL_SCALE):
    """Larger of the bins at f_in + f_ripple and f_in - f_ripple in dBFS, with its bin"""
    amplitude = spectrum(record, points)
    bins = [alias(tone_bin + ripple_bin, points), alias(tone_bin - ripple_bin, points)]
    spur_bin = max(bins, key=lambda index: amplitude[index])
    return Spur(dbfs(amplitude[spur_bin], full_scale), spur_bin)


def sine_fit(record, bin):
    """Amplitude, phase, offset and rms residual of a sine of bin cycles over the record"""
    record = np.asarray(record, dtype=float)
    angle = 2 * np.pi * bin * np.arange(record.size) / record.size
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)
    residual = record - basis @ np.array([in_phase, quadrature, offset])

    # write a cos(x) + b sin(x) as A cos(x + phi)
    return SineFit(float(math.hypot(in_phase, quadrature)), float(math.atan2(-quadrature, in_phase)),
                   float(offset), float(np.sqrt(np.mean(residual ** 2))))


# bench figures

def edge_shift_ps_per_mv(spur_amplitude, fundamental_amplitude, tone_hz, ripple_mv=RIPPLE_MV):
    """Sampling-edge shift per mV of supply that a ripple spur implies, taking the whole spur as timing

    A shift of k v(t) on a tone A sin(w t) adds A w k v(t) cos(w t), whose two sidebands are each
    A w k V / 2 for a ripple of amplitude V.
    """
    omega = 2 * math.pi * tone_hz
    return 2 * spur_amplitude / (fundamental_amplitude * omega * ripple_mv) * 1e12


def differential_record(trace, record):
    """OP - ON of the recorded cycles, after the warm-up"""
    held = held_outputs(trace, record.warm_up + record.points)[record.warm_up:]
    return held[:, 0] - held[:, 1]


def report_fundamental(samples, record):
    """Print the fundamental amplitude by FFT and by a sine fit, and return the FFT amplitude"""
    amplitude = float(spectrum(samples, record.points)[record.tone_bin])
    fit = sine_fit(samples, record.tone_bin)
    print(f"fundamental at bin {record.tone_bin} of {record.points}: {amplitude:.6f} V by FFT, "
          f"{fit.amplitude:.6f} V by sine fit with {fit.residual:.3g} V rms residual")
    return amplitude


def report_missing(missing, record):
    print(f"missing cycle: {missing}, where the bench has {record.warm_up + record.points} cycles")


def sfdr_figures(trace):
    """sfdr_db of the SFDR bench"""
    run_ps = run_length_ps(trace)
    try:
        samples = differential_record(trace, SFDR)
    except MissingCycle as missing:
        report_missing(missing, SFDR)
        return {"sfdr_db": -run_ps}

    # check the tone before reading its spurs
    report_fundamental(samples, SFDR)
    coherent(samples, SFDR.tone_bin, SFDR.points)
    spur = sfdr_db(samples, SFDR.tone_bin, SFDR.points)
    print(f"largest spur at bin {spur.bin} of {SFDR.points}, {spur.db:.2f} dB below the fundamental")
    return {"sfdr_db": spur.db}


def ripple_figures(trace):
    """spur_dbfs and fundamental_dbfs of a ripple bench"""
    run_ps = run_length_ps(trace)
    try:
        samples = differential_record(trace, RIPPLE)
    except MissingCycle as missing:
        report_missing(missing, RIPPLE)
        return {"spur_dbfs": run_ps, "fundamental_dbfs": -run_ps}

    # Measure the spur only with the fundamental near full scale, because a channel that
    # loses gain also shrinks its ripple spur in dBFS.
    fundamental = dbfs(report_fundamental(samples, RIPPLE))
    if fundamental < EXPECTED_FUNDAMENTAL_DBFS - FUNDAMENTAL_TOLERANCE_DB:
        print(f"the fundamental reads {fundamental:.2f} dBFS, more than {FUNDAMENTAL_TOLERANCE_DB:g} dB below "
              f"the {EXPECTED_FUNDAMENTAL_DBFS:g} dBFS of the 0 degree code at full scale, so the spur fails unmeasured")
        return {"spur_dbfs": 0.0, "fundamental_dbfs": fundamental}

    # read the larger of the two ripple spurs
    coherent(samples, RIPPLE.tone_bin, RIPPLE.points)
    spur = spur_dbfs(samples, RIPPLE.tone_bin, RIPPLE.ripple_bin, RIPPLE.points)
    total = alias(RIPPLE.tone_bin + RIPPLE.ripple_bin, RIPPLE.points)
    difference = alias(RIPPLE.tone_bin - RIPPLE.ripple_bin, RIPPLE.points)
    print(f"larger ripple spur at bin {spur.bin} of {RIPPLE.points} (f_in + f_ripple at bin {total}, "
          f"f_in - f_ripple at bin {difference})")
    tone_hz = RIPPLE.tone_bin / RIPPLE.points * SAMPLE_RATE
    shift = edge_shift_ps_per_mv(10 ** (spur.db / 20) * FULL_SCALE, 10 ** (fundamental / 20) * FULL_SCALE, tone_hz)
    return {"spur_dbfs": spur.db, "fundamental_dbfs": fundamental, "shift_ps_per_mv": shift}


FIGURES = {"sfdr": sfdr_figures, "ripple": ripple_figures, "ripple_hv": ripple_figures}


def main(argv=None):
    return run_command("python3 -m cerise_shift.spectrum", "Print the figures of a channel spectrum testbench "
                       "from its wrdata file.", FIGURES, COLUMNS, DATA_FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
