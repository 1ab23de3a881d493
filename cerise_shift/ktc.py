"""kT/C limit of the capacitor array"""

import argparse
import math
import pathlib
import re
import sys

from cerise_shift.primitives.mim import UNIT_SIDE_UM, unit_capacitance_ff

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.0
SWING = 1.0
BITS = range(6, 15)
TOLERANCE = 0.015

UNIT_UM = UNIT_SIDE_UM
UNITS = 32

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "table_2_1.txt"

PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class TableError(Exception):
    pass


def minimum_total(bits, swing=SWING, temperature=TEMPERATURE):
    """Least total capacitance whose kT/C noise stays below half an LSB"""
    return BOLTZMANN * temperature * (2 * 2**bits / swing) ** 2


def table(temperature=TEMPERATURE, swing=SWING):
    """Rows of bits, total and unit capacitance in F"""
    rows = []
    for bits in BITS:
        total = minimum_total(bits, swing, temperature)
        rows.append((bits, total, total / 2**bits))
    return rows


def capacitance(text):
    """Capacitance in F of a value written with its unit, such as 17.4fF"""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*([afpn])F\s*", text)
    if not match:
        raise TableError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def parse_table(text):
    """Rows of the report's table from the fixture text, as a dictionary of bits to total and unit in F"""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or "resolution" not in lines[0]:
        raise TableError("no header row of Table 2.1")

    # read every row under the header
    reported = {}
    for line in lines[1:]:
        fields = line.split("\t")
        if len(fields) != 3 or not fields[0].strip().isdigit():
            raise TableError(f"not a row of bits, C_tot and C_unit: {line!r}")
        bits = int(fields[0])
        if bits in reported:
            raise TableError(f"row B = {bits} appears twice")
        reported[bits] = (capacitance(fields[1]), capacitance(fields[2]))

    if sorted(reported) != list(BITS):
        raise TableError(f"rows are B = {sorted(reported)}, not {BITS.start} to {BITS.stop - 1}")
    return reported


def read_table(path=FIXTURE):
    try:
        return parse_table(pathlib.Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(str(error)) from None


def compare(reported, temperature=TEMPERATURE):
    """Rows of computed and reported values with their relative differences, and the worst difference"""
    rows = []
    worst = (0.0, None, None)
    for bits, total, unit in table(temperature):
        reported_total, reported_unit = reported[bits]
        total_difference = total / reported_total - 1
        unit_difference = unit / reported_unit - 1
        rows.append((bits, total, reported_total, total_difference, unit, reported_unit, unit_difference))
        for name, difference in (("C_tot", total_difference), ("C_unit", unit_difference)):
            if abs(difference) > abs(worst[0]):
                worst = (difference, bits, name)
    return rows, worst


def check(reported, temperature=TEMPERATURE, tolerance=TOLERANCE):
    """Worst difference, raising TableError where a row lies beyond the tolerance"""
    _, worst = compare(reported, temperature)
    difference, bits, name = worst
    if abs(difference) > tolerance:
        raise TableError(f"{name} at B = {bits} differs by {difference:+.2%} from the report, "
                         f"beyond {tolerance:.1%}")
    return worst


def cmim_unit(side_um=UNIT_UM):
    """Capacitance in F of a square cap_cmim unit at the typical corner"""
    if not (math.isfinite(side_um) and side_um > 0):
        raise ValueError(f"unit side must be above zero, not {side_um}")
    return unit_capacitance_ff(side_um) * 1e-15


def array_noise(side_um=UNIT_UM, units=UNITS, temperature=TEMPERATURE, swing=SWING):
    """Unit and total capacitance, rms kT/C noise and full-scale sine SNR of one array

    The swing is peak to peak, as in the report, so a full-scale sine has the power swing^2 / 8.
    """
    unit = cmim_unit(side_um)
    total = units * unit
    noise_power = BOLTZMANN * temperature / total
    snr_db = 10 * math.log10(swing**2 / 8 / noise_power)
    return unit, total, math.sqrt(noise_power), snr_db


def engineering(farads):
    """Capacitance with three significant digits in aF, fF or pF"""
    for prefix, scale in (("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(farads) >= scale or prefix == "a":
            value = farads / scale
            decimals = 0 if abs(value) >= 100 else 1 if abs(value) >= 10 else 2
            return f"{value:.{decimals}f} {prefix}F"


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"must be a finite number above zero, not {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cerise_shift.ktc",
                                     description="Recompute Table 2.1 of the report from equation 2.5 "
                                                 "and give the kT/C noise of the unit array.")
    parser.add_argument("--fixture", type=pathlib.Path, default=FIXTURE,
                        help="fixture with the report's rows of Table 2.1 (tests/fixtures/table_2_1.txt)")
    parser.add_argument("--unit-um", type=positive, default=UNIT_UM, help=f"unit side in um ({UNIT_UM})")
    args = parser.parse_args(argv)

    try:
        reported = read_table(args.fixture)
    except TableError as error:
        print(f"ktc: {args.fixture}: {error}", file=sys.stderr)
        return 1

    # print the table beside the report
    rows, (difference, bits, name) = compare(reported)
    print(f"Table 2.1 from equation 2.5 at T = {TEMPERATURE:g} K and V_sw = {SWING:g} V, beside the report")
    print(f"{'B':>3} {'C_tot':>10} {'report':>10} {'diff':>7}  {'C_unit':>10} {'report':>10} {'diff':>7}")
    for row_bits, total, reported_total, total_diff, unit, reported_unit, unit_diff in rows:
        print(f"{row_bits:>3} {engineering(total):>10} {engineering(reported_total):>10} {total_diff:>+7.2%}  "
              f"{engineering(unit):>10} {engineering(reported_unit):>10} {unit_diff:>+7.2%}")
    print(f"worst difference {difference:+.2%} ({name} at B = {bits}), limit {TOLERANCE:.1%}")

    # print the noise of the array drawn
    unit, total, noise, snr_db = array_noise(args.unit_um)
    print()
    print(f"Unit array at T = {TEMPERATURE:g} K, typical cap_cmim")
    print(f"unit {args.unit_um:g} um x {args.unit_um:g} um: {unit * 1e15:.2f} fF")
    print(f"C_total of {UNITS} units: {total * 1e12:.3f} pF")
    print(f"kT/C noise: {noise * 1e6:.1f} uV rms")
    print(f"SNR of a full-scale sine (amplitude V_sw/2 = {SWING / 2:g} V): {snr_db:.1f} dB")
    print("SNR = 10 log10((V_sw^2/8)/(kT/C_total))")

    if abs(difference) > TOLERANCE:
        print(f"ktc: {name} at B = {bits} is beyond {TOLERANCE:.1%} of the report", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
