"""Channel codes and order testbenches"""

import math
import sys
from typing import NamedTuple

import numpy as np

from cerise_shift import codegen, measure
from cerise_shift.figures import DataError, level, run_command

PERIOD = 20e-9
READ_BEFORE_FALL = 1e-9
GROUPS = ("16", "8", "4", "2", "1A", "1B")
SOURCES = ("OD", "OC", "XD", "XC")

# bench inputs in V, and the differential step of the own and other cycles
VCM = 1.65
INPUT_STEP = 1.0
INPUTS = {
    "offset": {"ap": VCM, "an": VCM, "bp": VCM, "bn": VCM},
    "own": {"ap": VCM + INPUT_STEP / 2, "an": VCM - INPUT_STEP / 2, "bp": VCM, "bn": VCM},
    "other": {"ap": VCM, "an": VCM, "bp": VCM + INPUT_STEP / 2, "bn": VCM - INPUT_STEP / 2},
}

ROLES = ("I", "Q")
MEASUREMENTS = ("D", "SP", "SN")
MEASUREMENT_NAMES = {"D": "differential", "SP": "single-ended OP", "SN": "single-ended ON"}

# a measurement below this fraction of the ideal gain counts as 180 degrees of phase error
DEAD_GAIN = 0.01

# thresholds of a PMOS-type switch gate, as fractions of VDDH
PMOS_STARTS_TO_OPEN = (0.1, "rise")
PMOS_FULLY_OFF = (0.9, "rise")
PMOS_STARTS_TO_CLOSE = (0.9, "fall")

# an NMOS-type gate above this fraction of VDDH is fully on
FULLY_ON = (0.9, "rise")
LEAVES_FULLY_ON = (0.9, "fall")

# phases of the order bench, a warm-up cycle and then one cycle for each quadrant
ORDER_PHASES = (0.0, 0.0, 90.0, 180.0, 270.0)

# cycles at the common mode that start the codes benches, which the figures skip
WARM_UP = 1

DATA_FILES = {"codes": "codes.txt", "order": "order.txt"}


class Cycle(NamedTuple):
    """Configuration, input, code words and purpose (warm-up, offset, response or memory) of one codes bench cycle"""

    configuration: int
    input: str
    t: str
    r: str
    purpose: str


class Word(NamedTuple):
    t: str
    r: str


class MissingCycle(Exception):
    """A cycle whose held output has no CLK fall to be read at"""

    def __init__(self, cycles, falls):
        self.cycles = cycles
        self.falls = falls
        super().__init__(f"no CLK fall ends the hold of cycle {', '.join(map(str, cycles))} "
                         f"(CLK falls {falls} times)")


# codes and schedules

def words(sources):
    """T and R words of six group sources, MSB group first"""
    if len(sources) != len(GROUPS) or set(sources) - set(SOURCES):
        raise ValueError(f"give one of {', '.join(SOURCES)} for each of the {len(GROUPS)} groups, not {sources!r}")
    t = "".join("1" if source in ("XD", "XC") else "0" for source in sources)
    r = "".join("1" if source in ("OC", "XC") else "0" for source in sources)
    return Word(t, r)


def group_sources(t, r):
    """Source of every group for a T and R word"""
    codegen.check_word("T", t)
    codegen.check_word("R", r)
    return tuple(SOURCES[2 * int(t_bit) + int(r_bit)] for t_bit, r_bit in zip(t, r))


def configurations():
    """Sources of the base configuration and of the 18 that each move one group"""
    base = ("OD",) * len(GROUPS)
    moved = [base[:group] + (source,) + base[group + 1:]
             for group in range(len(GROUPS)) for source in SOURCES[1:]]
    return [base] + moved


def configuration_index(group, source):
    """Index of the configuration that moves one group to a source other than OD"""
    return 1 + (len(SOURCES) - 1) * group + SOURCES.index(source) - 1


def codes_schedule():
    """Cycles of the codes bench: the warm-up and the offset, an own and an other cycle of each configuration,
    and a full-scale and a common-mode cycle of the base configuration for the memory"""
    table = configurations()
    base = words(table[0])
    cycles = [Cycle(0, "offset", *base, "warm-up")] * WARM_UP + [Cycle(0, "offset", *base, "offset")]
    for index, sources in enumerate(table):
        t, r = words(sources)
        cycles += [Cycle(index, "own", t, r, "response"), Cycle(index, "other", t, r, "response")]
    return cycles + [Cycle(0, "own", *base, "memory"), Cycle(0, "offset", *base, "memory")]


def measured_cycles():
    """Cycles of the codes bench after the warm-up, one for each held output"""
    return codes_schedule()[WARM_UP:]


def order_schedule():
    """T and R words of the order bench in the I role, a warm-up and then 0, 90, 180 and 270 degrees"""
    return [Word(entry.t, entry.r_i) for entry in map(codegen.code, ORDER_PHASES)]


def selects_on(t, r):
    """Selects that conduct for a word, named sel{bit}_{source}"""
    return [f"sel{len(GROUPS) - 1 - position}_{source.lower()}"
            for position, source in enumerate(group_sources(t, r))]


SELECTS = tuple(f"sel{bit}_{source.lower()}" for bit in range(len(GROUPS) - 1, -1, -1) for source in SOURCES)


def complement(select):
    """PMOS-type gate of a select"""
    return "selb" + select[len("sel"):]


COLUMNS = {
    "codes": ("time", "v(clk)", "v(op)", "v(on)"),
    "order": ("time", "v(clk)", "v(vddh)", "v(xdut.p1t)", "v(xdut.hold)")
    + tuple(f"v(xdut.{gate})" for select in SELECTS for gate in (select, complement(select))),
}


# held outputs

def run_length_ps(trace):
    return (trace["time"][-1] - trace["time"][0]) * 1e12


def clock_level(trace):
    """CLK high level, the vdd of the run"""
    vdd = float(np.max(trace["v(clk)"]))
    if vdd <= 0:
        raise DataError(f"CLK never rises above {vdd:g} V")
    return vdd


def clock_edge(edges, nominal):
    """First CLK edge within a quarter period of its nominal time, or None"""
    near = edges[np.abs(edges - nominal) < PERIOD / 4]
    return float(near[0]) if near.size else None


def held_outputs(trace, cycles, warm_up=0):
    """OP and ON of each cycle after the warm-up, read READ_BEFORE_FALL ahead of the CLK fall that ends its hold

    Every one of the cycles, the warm-up included, must end in a CLK fall.
    """
    time = trace["time"]
    falls = measure.crossings(time, trace["v(clk)"], clock_level(trace) / 2, "fall")

    # match every cycle to its CLK fall
    ends = [clock_edge(falls, (cycle + 1) * PERIOD) for cycle in range(cycles)]
    missing = [cycle for cycle, end in enumerate(ends) if end is None]
    if missing:
        raise MissingCycle(missing, len(falls))

    # read both plates by interpolation
    reads = np.array(ends[warm_up:]) - READ_BEFORE_FALL
    if reads[0] < time[0]:
        raise DataError(f"the run starts at {time[0] * 1e9:g} ns, after the read of cycle {warm_up}")
    return np.column_stack([np.interp(reads, time, trace["v(op)"]), np.interp(reads, time, trace["v(on)"])])


def responses(held, offset):
    """Differential and single-ended responses per volt of input, last axis D, SP and SN"""
    change = (np.asarray(held, dtype=float) - np.asarray(offset, dtype=float)) / INPUT_STEP
    op, on = change[..., 0], change[..., 1]
    return np.stack([op - on, 2 * op, -2 * on], axis=-1)


def measured_held(held):
    """Held outputs of the codes bench after the warm-up, checked against its schedule"""
    schedule = measured_cycles()
    held = np.asarray(held, dtype=float)
    if len(held) != len(schedule):
        raise ValueError(f"{len(held)} held outputs for a schedule of {len(schedule)} cycles after the warm-up")
    return schedule, held


def offset_reading(schedule, held):
    return next(reading for cycle, reading in zip(schedule, held) if cycle.purpose == "offset")


def configuration_responses(held):
    """Responses of every configuration to the own and the other input, each indexed [configuration, measurement]

    held holds the cycles after the warm-up.
    """
    schedule, held = measured_held(held)

    # subtract the offset cycle from every response cycle
    offset = offset_reading(schedule, held)
    shape = (len(configurations()), len(MEASUREMENTS))
    tables = {"own": np.zeros(shape), "other": np.zeros(shape)}
    for cycle, reading in zip(schedule, held):
        if cycle.purpose == "response":
            tables[cycle.input][cycle.configuration] = responses(reading, offset)
    return tables["own"], tables["other"]


def memory_shares(held):
    """Response of the common-mode cycle after the full-scale one, in percent of the full-scale response,
    indexed by measurement

    A measurement whose full-scale response is below DEAD_GAIN counts as 100 %.
    """
    schedule, held = measured_held(held)
    offset = offset_reading(schedule, held)
    full, after = [reading for cycle, reading in zip(schedule, held) if cycle.purpose == "memory"]

    # divide the response that remains by the full-scale one
    full_response = responses(full, offset)
    after_response = responses(after, offset)
    dead = np.abs(full_response) < DEAD_GAIN
    with np.errstate(divide="ignore", invalid="ignore"):
        shares = 100.0 * after_response / full_response
    return np.where(dead, 100.0, shares)


# complex gains

def complex_gain(own, other, role):
    """Gain of a channel in a role, which is exp(1j phi) for an ideal code at phase phi"""
    if role == "I":
        return np.asarray(own) - 1j * np.asarray(other)
    if role == "Q":
        return np.asarray(own) + 1j * np.asarray(other)
    raise ValueError(f"role must be I or Q, not {role!r}")


def superpose(table, t, r):
    """Response of a word: the base plus the change of every group that leaves OD"""
    total = np.array(table[0], dtype=float)
    for group, source in enumerate(group_sources(t, r)):
        if source != "OD":
            total += table[configuration_index(group, source)] - table[0]
    return total


def superposed_gains(own, other, t, r, role):
    """Complex gains of a word from the configuration responses, one per measurement"""
    return complex_gain(superpose(own, t, r), superpose(other, t, r), role)


def direct_gains(held, role):
    """Complex gains of words run directly, from their offset, own and other cycles in turn after the warm-up

    The result is indexed [word, measurement].
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 2 or len(held) % 3:
        raise ValueError(f"held outputs of shape {held.shape} are not offset, own and other cycles of each word")
    offset, own, other = held[0::3], held[1::3], held[2::3]
    return complex_gain(responses(own, offset), responses(other, offset), role)


def code_gains(own, other):
    """Complex gains of the 128 codes by superposition, indexed [role, code, measurement]"""
    codes = codegen.all_codes()
    gains = np.empty((len(ROLES), len(codes), len(MEASUREMENTS)), dtype=complex)
    for role_index, role in enumerate(ROLES):
        for index, entry in enumerate(codes):
            r = entry.r_i if role == "I" else entry.r_q
            gains[role_index, index] = superposed_gains(own, other, entry.t, r, role)
    return gains


def wrap_degrees(angle):
    """Angle wrapped into -180 to 180 degrees"""
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def phase_errors(gains):
    """Phase error in degrees of every code relative to the 0 degree code, indexed as the gains"""
    codes = codegen.all_codes()
    ideal_phase = np.array([entry.ideal_phase_deg for entry in codes])[None, :, None]
    ideal_gain = np.array([entry.ideal_gain for entry in codes])[None, :, None]
    zero = gains[:, :1, :]

    # give a measurement that barely moves, or whose 0 degree code barely moves, the largest error
    dead = (np.abs(gains) < DEAD_GAIN * ideal_gain) | (np.abs(zero) < DEAD_GAIN * ideal_gain[:, :1, :])
    with np.errstate(divide="ignore", invalid="ignore"):
        errors = wrap_degrees(np.degrees(np.angle(gains / zero)) - ideal_phase)
    return np.where(dead, 180.0, errors)


def gain_errors(gains):
    """Gain error in dB of the differential output of every code, indexed [role, code]"""
    ideal_gain = np.array([entry.ideal_gain for entry in codegen.all_codes()])[None, :]

    # floor the gain so that a dead output gives a large, finite figure
    magnitude = np.maximum(np.abs(gains[..., MEASUREMENTS.index("D")]), 1e-9 * ideal_gain)
    return 20 * np.log10(magnitude / ideal_gain)


def worst(errors):
    """Largest absolute value of an error table, and its index"""
    errors = np.asarray(errors)
    index = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return float(abs(errors[index])), tuple(int(i) for i in index)


# codes figures

def describe(index, value, unit):
    phase = codegen.all_codes()[index[1]].ideal_phase_deg
    text = f"{value:+.4g} {unit} at code {index[1]} ({phase:.3f} deg) in the {ROLES[index[0]]} role"
    if len(index) > 2:
        text += f", {MEASUREMENT_NAMES[MEASUREMENTS[index[2]]]}"
    return text


def zero_code_phase(gains):
    """Largest absolute phase of the 0 degree code over roles and measurements, 180 where it does not move"""
    worst_deg = 0.0
    for role_index in range(len(ROLES)):
        for measurement in range(len(MEASUREMENTS)):
            zero = gains[role_index, 0, measurement]
            value = 180.0 if abs(zero) < DEAD_GAIN else abs(math.degrees(np.angle(zero)))
            worst_deg = max(worst_deg, value)
    return worst_deg


def memory_figure(held):
    """Worst absolute memory in percent over the measurements, with each measurement's signed share printed"""
    shares = memory_shares(held)
    readings = [f"{MEASUREMENT_NAMES[name]} {share:+.5g} %" for name, share in zip(MEASUREMENTS, shares)]
    print(f"memory: {', '.join(readings)}")
    index = int(np.argmax(np.abs(shares)))
    print(f"worst memory {shares[index]:+.5g} % on the {MEASUREMENT_NAMES[MEASUREMENTS[index]]} output")
    return float(abs(shares[index]))


def codes_figures(trace):
    """phase_err_deg, gain_err_db, phase_err_diff_deg, zero_phase_deg and memory_pct of the codes bench"""
    run_ps = run_length_ps(trace)
    schedule = codes_schedule()
    try:
        held = held_outputs(trace, len(schedule), WARM_UP)
    except MissingCycle as missing:
        print(f"missing cycle: {missing}, where the bench has {len(schedule)} cycles")
        return {"phase_err_deg": run_ps, "gain_err_db": run_ps, "phase_err_diff_deg": run_ps, "zero_phase_deg": run_ps,
                "memory_pct": run_ps}

    # find every code's gain and its errors
    gains = code_gains(*configuration_responses(held))
    phases = phase_errors(gains)
    gain_db = gain_errors(gains)
    phase, phase_at = worst(phases)
    differential = MEASUREMENTS.index("D")

    # With DC steps there is no sampling delay, so the 0 degree code itself must read 0 degrees; this catches an
    # output pair taken the wrong way round, which the phase relative to that code cannot see.
    zero_phase = zero_code_phase(gains)
    if zero_phase > phase:
        print(f"the 0 degree code reads {zero_phase:.3f} deg on its own")
        phase = zero_phase
    phase_diff, phase_diff_at = worst(phases[..., differential])
    gain, gain_at = worst(gain_db)

    # tell where each worst case lies and where the 0 degree code points
    print(f"worst phase error {describe(phase_at, phases[phase_at], 'deg')}")
    print(f"worst differential phase error {describe(phase_diff_at, phases[phase_diff_at + (differential,)], 'deg')}")
    print(f"worst gain error {describe(gain_at, gain_db[gain_at], 'dB')}")
    for role_index, role in enumerate(ROLES):
        zero = gains[role_index, 0, differential]
        print(f"0 degree code in the {role} role: differential gain {abs(zero):.5f} "
              f"at {math.degrees(np.angle(zero)):.3f} deg")
    return {"phase_err_deg": phase, "gain_err_db": gain, "phase_err_diff_deg": phase_diff, "zero_phase_deg": zero_phase,
            "memory_pct": memory_figure(held)}


# order figures

def order_figures(trace):
    """order_ps and track_ps of the order bench"""
    time = trace["time"]
    run_ps = run_length_ps(trace)
    vddh = level(trace, "v(vddh)")
    vdd = clock_level(trace)
    rises = measure.crossings(time, trace["v(clk)"], vdd / 2, "rise")
    falls = measure.crossings(time, trace["v(clk)"], vdd / 2, "fall")
    schedule = order_schedule()
    missing = []

    def clock(edges, nominal, direction):
        found = clock_edge(edges, nominal)
        if found is None:
            missing.append(f"CLK does not {direction} near {nominal * 1e9:g} ns")
        return found

    # time one gate event within half a period of the CLK edge that causes it
    def edge(gate, threshold, start):
        if start is None:
            return None
        fraction, direction = threshold
        found = measure.crossing(time, trace[f"v(xdut.{gate})"], fraction * vddh, direction, start)
        if found is None or found >= start + PERIOD / 2:
            missing.append(f"{gate} does not {direction} through {fraction * 100:g} % of VDDH "
                           f"within {PERIOD / 2 * 1e9:g} ns of the CLK edge at {start * 1e9:.3f} ns")
            return None
        return found

    # take the worse gate of a select, the later one fully off or the earlier one to start
    def select(name, nmos, pmos, start, later):
        both = [edge(name, nmos, start), edge(complement(name), pmos, start)]
        if None in both:
            return None
        return max(both) if later else min(both)

    pairs, tracks = [], []
    for cycle in range(1, len(schedule)):
        track_start = clock(falls, cycle * PERIOD, "fall")
        sample = clock(rises, (cycle + 0.5) * PERIOD, "rise")
        selects = selects_on(*schedule[cycle])

        # sampling, top plate before the selects before hold
        top_off = edge("p1t", measure.FULLY_OFF, sample)
        hold_on = edge("hold", measure.STARTS_TO_CLOSE, sample)
        for name in selects:
            pairs.append((top_off, select(name, measure.STARTS_TO_OPEN, PMOS_STARTS_TO_OPEN, sample, False),
                          f"p1t fully off to {name} starting to turn off in cycle {cycle}"))
            pairs.append((select(name, measure.FULLY_OFF, PMOS_FULLY_OFF, sample, True), hold_on,
                          f"{name} fully off to hold starting to turn on in cycle {cycle}"))

        # tracking start, hold before the top plate and the selects
        hold_off = edge("hold", measure.FULLY_OFF, track_start)
        pairs.append((hold_off, edge("p1t", measure.STARTS_TO_CLOSE, track_start),
                      f"hold fully off to p1t starting to turn on in cycle {cycle}"))
        for name in selects:
            pairs.append((hold_off, select(name, measure.STARTS_TO_CLOSE, PMOS_STARTS_TO_CLOSE, track_start, False),
                          f"hold fully off to {name} starting to turn on in cycle {cycle}"))

        # time P1T fully on through tracking
        tracks.append(measure.delay(edge("p1t", FULLY_ON, track_start), edge("p1t", LEAVES_FULLY_ON, sample)))

    # replace a missing edge by a figure that fails its row
    for line in dict.fromkeys(missing):
        print(f"missing edge: {line}")
    values = {}
    intervals = [(measure.delay(off, start), name) for off, start, name in pairs]
    if any(interval is None for interval, _ in intervals):
        values["order_ps"] = -run_ps
    else:
        interval, name = min(intervals, key=lambda entry: entry[0])
        print(f"least order interval {interval * 1e12:.1f} ps from {name}")
        values["order_ps"] = interval * 1e12
    values["track_ps"] = -run_ps if None in tracks else min(tracks) * 1e12
    return values


FIGURES = {"codes": codes_figures, "order": order_figures}


def main(argv=None):
    return run_command("python3 -m cerise_shift.channel", "Print the figures of a channel testbench from its wrdata file.",
                       FIGURES, COLUMNS, DATA_FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
