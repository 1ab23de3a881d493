"""Spectrum testbench post-processing"""

import math
import pathlib
import tomllib

import numpy as np
import pytest

from cerise_shift import spectrum
from cerise_shift.figures import DataError

from conftest import held_trace, run_main, run_module, within, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

NS = 1e-9
PERIOD = 20 * NS
VCMT = 1.0

# limits of the rows, read where they are kept
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/iq_sampler.limits.toml").read_text())["spec"]}
SPUR_ROWS = {"ripple": "ripple_spur", "ripple_hv": "ripple_hv_spur"}

SFDR_RUN_PS = 1302000.0
RIPPLE_RUN_PS = 662000.0


def limit(row):
    return ROWS[row].get("max", ROWS[row].get("min"))


def passes(row, value):
    return within(ROWS[row], value)


def amplitude_of(db):
    return 10 ** (db / 20)


def tone(points, bin, amplitude=1.0, phase=0.0):
    return amplitude * np.cos(2 * np.pi * bin * np.arange(points) / points + phase)


def sfdr_record(spurs=None, amplitude=0.7, phase=0.4):
    """Fundamental at bin 29 of 64 with spurs given as bin and dBc"""
    record = tone(64, 29, amplitude, phase)
    for index, (bin, dbc) in enumerate((spurs or {}).items()):
        record += tone(64, bin, amplitude * amplitude_of(dbc), 0.7 * index + 0.2)
    return record


def ripple_record(spurs=None, fundamental_dbfs=-0.3, phase=1.1):
    """Fundamental at bin 15 of 32 with spurs given as bin and dBFS against 1 V"""
    record = tone(32, 15, amplitude_of(fundamental_dbfs), phase)
    for index, (bin, dbfs) in enumerate((spurs or {}).items()):
        record += tone(32, bin, amplitude_of(dbfs), 0.9 * index + 0.5)
    return record


# synthetic bench runs

def bench_columns(record, warm_up=0.3, stop=None, vdd=1.2, skip_cycles=(), step=0.25 * NS):
    """Columns of a spectrum bench run, a warm-up cycle and then one cycle for each differential sample"""
    held = [(VCMT + difference / 2, VCMT - difference / 2) for difference in [warm_up, *record]]
    return held_trace(held, PERIOD, stop, vdd, skip_cycles, step)


def run(bench, path, capsys):
    """Exit code, figures, other printed lines and error text of the spectrum command"""
    return run_main(spectrum.main, bench, path, capsys)


@pytest.fixture
def bench(tmp_path, capsys):
    def measure_bench(name, record, **changes):
        path = write_wrdata(tmp_path / spectrum.DATA_FILES[name], bench_columns(record, **changes))
        code, values, notes, error = run(name, path, capsys)
        assert code == 0, error
        return values, notes
    return measure_bench


# spectra

def test_spectrum_reads_the_amplitude_of_every_bin():
    print("0.25 V offset, 0.7 V at bin 29, 1 mV at bin 6 and 50 mV at the Nyquist bin")
    record = 0.25 + tone(64, 29, 0.7, 0.4) + tone(64, 6, 1e-3, 1.3) + tone(64, 32, 0.05)
    amplitude = spectrum.spectrum(record, 64)
    assert amplitude.shape == (33,)
    assert amplitude[[0, 6, 29, 32]] == pytest.approx([0.25, 1e-3, 0.7, 0.05], abs=1e-12)
    amplitude[[0, 6, 29, 32]] = 0.0
    assert np.max(amplitude) < 1e-12


@pytest.mark.parametrize("samples", [63, 65])
def test_record_of_the_wrong_length_fails(samples):
    print(f"{samples} samples for a 64-point FFT")
    record = tone(samples, 29)
    for check in (lambda: spectrum.spectrum(record, 64), lambda: spectrum.sfdr_db(record, 29, 64),
                  lambda: spectrum.coherent(record, 29, 64), lambda: spectrum.spur_dbfs(record, 29, 3, 64)):
        with pytest.raises(DataError, match=f"{samples} samples"):
            check()


def test_fft_length_must_be_a_power_of_two():
    print("48-point FFT")
    with pytest.raises(ValueError):
        spectrum.spectrum(tone(48, 21), 48)


def test_record_with_nan_fails():
    record = tone(64, 29)
    record[17] = math.nan
    print("nan at sample 17")
    with pytest.raises(DataError):
        spectrum.spectrum(record, 64)


# coherence

@pytest.mark.parametrize("points, bin", [(64, 29), (32, 15)])
def test_tone_half_a_bin_off_is_refused(points, bin):
    print(f"tone at bin {bin + 0.5} of {points}")
    with pytest.raises(DataError, match="coherent") as refusal:
        spectrum.coherent(tone(points, bin + 0.5, 1.0, 0.4), bin, points)
    print(refusal.value)


def test_coherent_tone_with_harmonics_passes():
    print("second and third harmonics at -54 dBc, aliased to bins 6 and 23")
    record = 0.3 + sfdr_record({6: -54.0, 23: -54.0})
    fraction = spectrum.coherent(record, 29, 64)
    print(f"bin 29 holds {fraction:.6%} of the non-DC power")

    # each harmonic holds 10 ** (-54 / 10) = 3.98e-6 of the fundamental power
    assert fraction == pytest.approx(1 / (1 + 2 * 10 ** (-5.4)), rel=1e-9)


def test_record_without_a_tone_is_refused():
    print("constant record")
    with pytest.raises(DataError, match="0.0%"):
        spectrum.coherent(np.full(64, 0.4), 29, 64)


# SFDR

def test_sfdr_of_a_known_spur():
    print("0.7 V fundamental, 0.7 mV second harmonic at bin 6")
    spur = spectrum.sfdr_db(sfdr_record({6: -60.0}), 29, 64)

    # 20 log10(0.7 V / 0.7 mV) = 20 log10(1000) = 60 dB
    assert spur.db == pytest.approx(60.0, abs=0.1)
    assert spur.bin == 6


@pytest.mark.parametrize("larger, smaller", [(6, 23), (23, 6)], ids=["second harmonic larger", "third larger"])
def test_sfdr_takes_the_largest_spur(larger, smaller):
    print(f"-60 dBc at bin {larger}, -66 dBc at bin {smaller}")
    spur = spectrum.sfdr_db(sfdr_record({larger: -60.0, smaller: -66.0}), 29, 64)
    assert spur == (pytest.approx(60.0, abs=1e-6), larger)


def test_sfdr_skips_dc_and_reads_the_nyquist_bin():
    print("0.5 V offset, -60 dBc at bin 32 and -70 dBc at bin 1")
    record = 0.5 + sfdr_record({1: -70.0}) + tone(64, 32, 0.7e-3)
    assert spectrum.sfdr_db(record, 29, 64) == (pytest.approx(60.0, abs=1e-6), 32)


@pytest.mark.parametrize("offset, expected", [(-0.1, False), (0.1, True)])
def test_sfdr_limit(bench, offset, expected):
    target = limit("sfdr") + offset
    print(f"second harmonic at -{target:g} dBc")
    values, notes = bench("sfdr", sfdr_record({6: -target}))
    assert values["sfdr_db"] == pytest.approx(target, abs=1e-6)
    assert passes("sfdr", values["sfdr_db"]) is expected
    assert any("spur at bin 6 of 64" in note for note in notes)


# ripple spur

def test_alias_folds_into_the_first_nyquist_zone():
    print("15 + 3 and 15 - 3 of 32, harmonics of 29 of 64")
    assert spectrum.alias(15 + 3, 32) == 14
    assert spectrum.alias(15 - 3, 32) == 12
    assert spectrum.alias(2 * 29, 64) == 6
    assert spectrum.alias(3 * 29, 64) == 23
    assert spectrum.alias(-3, 32) == 3
    assert spectrum.alias(16, 32) == 16


def test_spur_of_minus_60_dbfs():
    print("1 mV at bin 14 beside a fundamental at -0.3 dBFS")
    spur = spectrum.spur_dbfs(ripple_record({14: -60.0}), 15, 3, 32)

    # 20 log10(1 mV / 1 V) = -60 dBFS
    assert spur.db == pytest.approx(-60.0, abs=0.1)
    assert spur.bin == 14


@pytest.mark.parametrize("larger, smaller", [(14, 12), (12, 14)], ids=["sum larger", "difference larger"])
def test_spur_takes_the_larger_of_sum_and_difference(larger, smaller):
    print(f"-60 dBFS at bin {larger}, -66 dBFS at bin {smaller}")
    spur = spectrum.spur_dbfs(ripple_record({larger: -60.0, smaller: -66.0}), 15, 3, 32)
    assert spur == (pytest.approx(-60.0, abs=1e-6), larger)


def test_spur_skips_other_bins():
    print("ripple feed-through at bin 3 and a harmonic at bin 13, both at -40 dBFS, and -70 dBFS at bin 12")
    spur = spectrum.spur_dbfs(ripple_record({3: -40.0, 13: -40.0, 12: -70.0}), 15, 3, 32)
    assert spur == (pytest.approx(-70.0, abs=1e-6), 12)


def test_spur_scales_with_full_scale():
    print("record and full scale both doubled")
    spur = spectrum.spur_dbfs(2 * ripple_record({14: -60.0}), 15, 3, 32, full_scale=2.0)
    assert spur.db == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("name", ["ripple", "ripple_hv"])
@pytest.mark.parametrize("offset, expected", [(-0.1, True), (0.1, False)])
def test_ripple_limit(bench, name, offset, expected):
    row = SPUR_ROWS[name]
    target = limit(row) + offset
    print(f"{name}: spur at {target:g} dBFS at bin 12")
    values, notes = bench(name, ripple_record({12: target}))
    assert values["spur_dbfs"] == pytest.approx(target, abs=1e-6)
    assert values["fundamental_dbfs"] == pytest.approx(-0.3, abs=1e-6)
    assert passes(row, values["spur_dbfs"]) is expected
    assert any("spur at bin 12 of 32" in note for note in notes)


@pytest.mark.parametrize("drop, measured", [(0.9, True), (1.1, False), (2.0, False)])
def test_low_fundamental_fails_the_spur(bench, drop, measured):
    print(f"fundamental {drop:g} dB below full scale, spur at -60 dBFS")
    values, notes = bench("ripple", ripple_record({14: -60.0}, fundamental_dbfs=-drop))
    assert values["fundamental_dbfs"] == pytest.approx(-drop, abs=1e-6)
    if measured:
        assert values["spur_dbfs"] == pytest.approx(-60.0, abs=1e-6)
        assert passes("ripple_spur", values["spur_dbfs"])
    else:
        assert values["spur_dbfs"] == 0.0
        assert not passes("ripple_spur", values["spur_dbfs"])
        assert any("fails unmeasured" in note for note in notes)


# second method

def test_sine_fit_matches_the_fft():
    print("0.7 V at bin 29 with 0.12 V offset, harmonics at -54 dBc and 1 mV rms noise")
    noise = np.random.default_rng(11).normal(0.0, 1e-3, 64)
    record = 0.12 + sfdr_record({6: -54.0, 23: -54.0}, phase=-2.2) + noise
    fit = spectrum.sine_fit(record, 29)
    fft = spectrum.spectrum(record, 64)[29]
    print(f"FFT {fft:.6f} V, fit {fit.amplitude:.6f} V at {fit.phase:.4f} rad, residual {fit.residual:.3g} V rms")

    # the two methods agree on a coherent record, and each lies within the noise of the true tone
    assert fit.amplitude == pytest.approx(fft, abs=1e-12)
    assert fit.amplitude == pytest.approx(0.7, abs=1e-3)
    assert fit.phase == pytest.approx(-2.2, abs=1e-2)
    assert fit.offset == pytest.approx(0.12, abs=1e-3)
    assert fit.residual == pytest.approx(math.hypot(1e-3, 0.7 * amplitude_of(-54.0)), rel=0.2)


def test_bench_prints_the_fit_beside_the_fft(bench):
    print("0.7 V fundamental read by both methods")
    values, notes = bench("sfdr", sfdr_record({6: -60.0}))
    assert any("0.700000 V by FFT, 0.700000 V by sine fit" in note for note in notes)


# missing cycles and unreadable data

def test_missing_last_sfdr_cycle(bench):
    print("run ends after 64 CLK falls")
    values, notes = bench("sfdr", sfdr_record(), stop=1290 * NS)
    assert values == {"sfdr_db": -1290000.0}
    assert not passes("sfdr", values["sfdr_db"])
    assert any("cycle 64" in note and "64 times" in note and "65 cycles" in note for note in notes)


@pytest.mark.parametrize("name", ["ripple", "ripple_hv"])
def test_missing_middle_ripple_cycle(bench, name):
    print(f"{name}: CLK skips cycle 10")
    values, notes = bench(name, ripple_record(), skip_cycles=(10,))
    assert values == {"spur_dbfs": RIPPLE_RUN_PS, "fundamental_dbfs": -RIPPLE_RUN_PS}
    assert not passes(SPUR_ROWS[name], values["spur_dbfs"])
    assert any("cycle 10 " in note for note in notes)


def test_missing_sfdr_warm_up_fall(bench):
    print("CLK skips the warm-up cycle")
    values, notes = bench("sfdr", sfdr_record(), skip_cycles=(0,))
    assert values == {"sfdr_db": -SFDR_RUN_PS}
    assert any("cycle 0 " in note for note in notes)


def garbled(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", ["sfdr", "ripple"])
@pytest.mark.parametrize("case", ["missing", "empty", "no on column", "not a number", "short row"])
def test_unreadable_data_fails(tmp_path, capsys, name, case):
    path = tmp_path / spectrum.DATA_FILES[name]
    columns = bench_columns(sfdr_record() if name == "sfdr" else ripple_record())
    good = write_wrdata(tmp_path / "good.txt", columns).read_text().splitlines()
    if case == "empty":
        garbled(path, "")
    elif case == "no on column":
        del columns["v(on)"]
        write_wrdata(path, columns)
    elif case == "not a number":
        garbled(path, "\n".join(good[:1000] + [good[1000].replace("e", "x", 1)] + good[1001:]))
    elif case == "short row":
        garbled(path, "\n".join(good[:-1] + [" ".join(good[-1].split()[:3])]))
    code, values, _, error = run(name, path, capsys)
    print(f"{name}, {case}: {error.strip()}")
    assert code == 1
    assert values == {}
    assert error.strip()


@pytest.mark.parametrize("name, record", [("sfdr", tone(64, 29.5, 0.7)), ("sfdr", np.zeros(64)),
                                          ("ripple", tone(32, 15.25, 1.2))],
                         ids=["sfdr half a bin off", "sfdr dead output", "ripple a quarter bin off"])
def test_tone_that_is_not_coherent_fails(tmp_path, capsys, name, record):
    print(f"{name} bench without a coherent tone")
    path = write_wrdata(tmp_path / spectrum.DATA_FILES[name], bench_columns(record))
    code, values, _, error = run(name, path, capsys)
    assert code == 1
    assert values == {}
    assert "coherent" in error


# command line

def command(args, folder, signoff_dir=None):
    return run_module("cerise_shift.spectrum", args, folder, signoff_dir)


def test_command_reads_the_run_folder(tmp_path):
    print("ripple_hv.txt in $SIGNOFF_DIR")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    write_wrdata(run_folder / "ripple_hv.txt", bench_columns(ripple_record({14: -60.0})))
    result = command(["ripple_hv"], tmp_path, signoff_dir=run_folder)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    assert "spur_dbfs = -60" in result.stdout
    assert "fundamental_dbfs = -0.3" in result.stdout


def test_command_fails_without_its_data_file(tmp_path):
    print("no sfdr.txt in the current folder")
    result = command(["sfdr"], tmp_path)
    print(result.stderr, end="")
    assert result.returncode == 1
    assert "no such data file" in result.stderr
    assert result.stdout == ""


def test_edge_shift_read_back_from_a_timing_spur():
    # Sample a full-scale tone at 15/32 of 50 MS/s at instants moved by 0.05 ps per mV of a 100 mV ripple at
    # 3/32; the spur it makes must give back 0.05 ps/mV. By hand the sidebands are each
    # A w k V / 2 = 1 x 2 pi x 23.4375 MHz x 0.05e-12 s/mV x 100 mV / 2 = 3.68e-4, or -68.7 dBFS.
    shift_s_per_mv = 0.05e-12
    period = 1 / spectrum.SAMPLE_RATE
    times = np.arange(spectrum.RIPPLE.points) * period
    tone_hz = spectrum.RIPPLE.tone_bin / spectrum.RIPPLE.points * spectrum.SAMPLE_RATE
    ripple_hz = spectrum.RIPPLE.ripple_bin / spectrum.RIPPLE.points * spectrum.SAMPLE_RATE
    ripple_mv = spectrum.RIPPLE_MV * np.sin(2 * np.pi * ripple_hz * times)
    record = np.sin(2 * np.pi * tone_hz * (times + shift_s_per_mv * ripple_mv) + 0.3)
    spur = spectrum.spur_dbfs(record, spectrum.RIPPLE.tone_bin, spectrum.RIPPLE.ripple_bin, spectrum.RIPPLE.points)
    fundamental = spectrum.spectrum(record, spectrum.RIPPLE.points)[spectrum.RIPPLE.tone_bin]
    shift = spectrum.edge_shift_ps_per_mv(10 ** (spur.db / 20), fundamental, tone_hz)
    print(f"spur {spur.db:.2f} dBFS, shift {shift:.4f} ps/mV")
    assert spur.db == pytest.approx(20 * np.log10(2 * np.pi * tone_hz * shift_s_per_mv * 100 / 2), abs=0.05)
    assert shift == pytest.approx(0.05, rel=0.02)
