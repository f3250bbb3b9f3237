"""Block simulations that give the model its parameters, each run at the corner of the call."""

import math
import os
import re
import tomllib

import numpy as np

from measure import post, readout
from measure.cycles import O_LEAD, Cycles
from measure.waves import WaveError, crossings, load, need, sample

from . import netlist, spice
from .spice import SpiceError, ROOT

CHARGE_DECK = 'benches/charge.sp'
CHARGE_ROW = 'charge_linearity'
LIMITS = 'signoff/hake.limits.toml'
ARRAY_UNITS = 31
CELLS_PER_UNIT = 2
CELL_SHAPE = (4.85, 4.85)
PHASE_END_LEAD = 1.5e-9
INTEGRATOR_DECK = 'benches/model/integrator.sp'
PLAIN = ('gear', '10n', '50n')
FINE = ('gear', '5n', '20n')
RECORD_VECTORS = ['v(clk)', 'v(xdut.o)', 'v(xdut.vtrip)', 'v(bit)', 'v(intrst)', 'v(xdut.q)', 'v(xdut.dp1)']
FLIGHT_VECTORS = ['v(ke)', 'v(re)', 'v(rx)', 'v(vref)', 'v(vdc)', 'v(xdut.vrefa)', 'v(xdut.vdca)']
# levels of the charge bench's four selection lines: through the search, then at each of its five
# settings (0, 1, 3, 7 and 15 of the switched cells on)
STEP_LINES = [(1, 0, 1, 1, 1, 1), (1, 0, 0, 1, 1, 1), (0, 0, 0, 0, 1, 1), (0, 0, 0, 0, 0, 1)]


def deck_parameter(path, name):
    """A .param value of a bench deck, as a number."""
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            if line.lower().startswith('.param'):
                match = re.search(r'\b%s=(\S+)' % re.escape(name), line)
                if match:
                    return netlist.number(match.group(1))
    raise SpiceError('%s sets no %s' % (path, name))


def electrode_setting(name):
    """cx or cp: the corner's own value when a row sets one, else that of the charge row."""
    value = os.environ.get('SIGNOFF_' + name.upper())
    if value:
        return netlist.number(value)
    try:
        with open(os.path.join(ROOT, LIMITS), 'rb') as handle:
            rows = tomllib.load(handle).get('spec', [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError('%s: %s' % (LIMITS, error))
    for row in rows:
        if row.get('name') == CHARGE_ROW and name in row.get('at', {}):
            return netlist.number(row['at'][name])
    raise SpiceError('no %s for the model: neither SIGNOFF_%s nor the %s row sets it'
                     % (name, name.upper(), CHARGE_ROW))


def code_bits(code):
    return ' '.join('code%d=%d' % (bit, (code >> bit) & 1) for bit in range(5))


def capacitances(folder, shapes):
    """One MIM of each shape at this corner, from its current at 1 MHz."""
    body = []
    for index, (w, l) in enumerate(shapes):
        body.append('v%d a%d 0 dc 0 ac 1' % (index, index))
        body.append('x%d a%d 0 %s W=%g L=%g' % (index, index, netlist.MIM, w, l))
    body += ['.control', 'set num_threads=1', 'ac lin 1 1meg 1meg']
    for index in range(len(shapes)):
        body.append('let c%d_ff = mag(i(v%d)) / (2 * pi * 1e6) * 1e15' % (index, index))
        body.append('print c%d_ff' % index)
    body += ['.endc', '.end']
    values = spice.run(folder, 'capacitors', 'hake-sense model: MIM capacitance of each shape', body)
    names = ['c%d_ff' % index for index in range(len(shapes))]
    found = spice.need(values, 'capacitors', *names)
    if any(not value > 0 for value in found):
        raise SpiceError('capacitors: a MIM reads no capacitance')
    return {shape: value * 1e-15 for shape, value in zip(shapes, found)}


def amplifier(folder):
    """DC gain at VTRIP and the replica's offset, from the amplifier bench."""
    values = spice.run(folder, 'amp', 'hake-sense model: hake_amp gain at the trip point',
                       spice.deck_body('benches/amp.sp'))
    gain_db, offset_mv = spice.need(values, 'amp', 'gain_db', 'trip_offset_mv')
    if not 20 < gain_db < 140:
        raise SpiceError('amp: gain of %g dB is not a working amplifier' % gain_db)
    return 10 ** (gain_db / 20), offset_mv * 1e-3


def comparator(folder):
    """Input offset against VTRIP, from the comparator bench."""
    values = spice.run(folder, 'comparator', 'hake-sense model: hake_comparator offset',
                       spice.deck_body('benches/blocks/comparator.sp'))
    offset_mv, errors = spice.need(values, 'comparator', 'offset_mv', 'errors')
    # the bench reports 1000 mV when the trip point was not found
    if abs(offset_mv) >= 1000 or errors > 0:
        raise SpiceError('comparator: no trip point found (offset %g mV, %d errors)' % (offset_mv, errors))
    return offset_mv * 1e-3


def spectrum(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError('%s: %s' % (path, error))
    if header != ['frequency', 'onoise_spectrum'] or rows.shape[0] < 10 or rows.shape[1] != 2:
        raise SpiceError('%s: not a noise spectrum' % path)
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0) or np.any(rows[:, 1] < 0):
        raise SpiceError('%s: a value is not a number or out of order' % path)
    return rows[:, 0], rows[:, 1]


def sampled_variance(frequency, density, period):
    """Variance that one phase-end sample adds to the integral, V^2. The switched integrator takes
    each cycle's charge as the difference of samples half a period apart, so slow noise cancels:
    the density is weighted by 2 sin^2(pi f T / 2), which averages to 1 where the noise is white.
    .noise gives a few points a decade, far coarser than the weight's ripple, so the weight is
    averaged over each interval and the density taken as constant across it."""
    low, high = frequency[:-1], frequency[1:]
    power = (density[:-1] ** 2 + density[1:] ** 2) / 2
    phase = np.pi * period
    weight = 1 - (np.sin(phase * high) - np.sin(phase * low)) / (phase * (high - low))
    return float(np.sum(power * weight * (high - low)))


def noise(folder, cells, cp, code, period):
    """O's noise in the hold and integrate phases from .noise, as sampled rms volts."""
    body = ['.param cells=%d cp=%g %s' % (cells, cp, code_bits(code))] + spice.deck_body('benches/model/noise.sp')
    values = spice.run(folder, 'noise', 'hake-sense model: integrator output noise in both phases', body)
    spice.need(values, 'noise', 'hold_total_uv', 'integrate_total_uv')
    result = {}
    for phase in ('hold', 'integrate'):
        frequency, density = spectrum(os.path.join(folder, 'noise_%s.dat' % phase))
        variance = sampled_variance(frequency, density, period)
        if not variance > 0:
            raise SpiceError('noise: no noise in the %s phase' % phase)
        result[phase] = math.sqrt(variance)
    return result


def integrator_run(folder, name, electrode, cp, code, cycles, period, vectors=(), fine=False):
    """The channel at a fixed code with the given electrode lines: a reset in the second cycle
    after the bias settles, then cycles more. Returns the record, its cycles and the reset's index.
    fine selects short steps, else the charge bench's 10 ns and 50 ns."""
    start = deck_parameter(INTEGRATOR_DECK, 't_clk')
    reset = start + period
    stop = reset + (cycles + 2) * period
    saved = ' '.join(RECORD_VECTORS + list(vectors))
    body = ['.param cp=%g t_reset=%g %s' % (cp, reset, code_bits(code))]
    for line in spice.deck_body(INTEGRATOR_DECK):
        if line.strip() == '@ELECTRODE@':
            body.extend(electrode)
        else:
            method, step, longest = FINE if fine else PLAIN
            body.append(line.replace('@T_STOP@', '%g' % stop).replace('@VECTORS@', saved)
                        .replace('@RECORD@', name + '.dat').replace('@METHOD@', method)
                        .replace('@STEP@', step).replace('@MAX_STEP@', longest))
    spice.run(folder, name, 'hake-sense model: the channel at a fixed code', body)
    try:
        waves = load(os.path.join(folder, name + '.dat'))
        cycles_seen = Cycles(waves, float(spice.environment('vdd')))
    except WaveError as error:
        raise SpiceError('%s: %s' % (name, error))
    resets = np.nonzero(cycles_seen.reset)[0]
    if resets.size != 1:
        raise SpiceError('%s: %d reset cycles in the record, expected one' % (name, resets.size))
    reset = int(resets[0])
    try:
        moved = unsteady_decisions(waves, cycles_seen, reset + 2, float(spice.environment('vdd')))
    except WaveError as error:
        raise SpiceError('%s: %s' % (name, error))
    if moved:
        raise SpiceError('%s: the decision was not held from DP1 rising to the end of phase 2, or BIT '
                         'differs from it, in cycles %s after the reset' % (name, [k - reset for k in moved]))
    return waves, cycles_seen, reset


def unsteady_decisions(waves, cycles, first, vdd):
    """Cycles from first on whose Q was not at one rail from DP1 rising, when the feedback plate
    takes it, to the end of phase 2, or whose BIT at the falling edge says otherwise. The steps
    of such a cycle are read against the wrong feedback."""
    time, q, dp1 = need(waves, 'time', 'v(xdut.q)', 'v(xdut.dp1)')
    taken = crossings(time, dp1, vdd / 2, rising=True)
    unsteady = []
    for k in range(first, cycles.rise.size - 1):
        during = taken[(taken > cycles.rise[k]) & (taken < cycles.fall[k])]
        if during.size == 0:
            unsteady.append(k)
            continue
        levels = sample(time, q, [during[0], cycles.fall[k], cycles.rise[k + 1] - O_LEAD]) / vdd
        if not (np.all(levels > 0.9) or np.all(levels < 0.1)) or int(levels[0] > 0.5) != cycles.decision[k]:
            unsteady.append(k)
    return unsteady


def fixed_electrode(cells):
    if cells <= 0:
        return ['* no electrode']
    return ['xcx ke re %s W=%g L=%g m=%d' % ((netlist.MIM,) + CELL_SHAPE + (cells,))]


def zero_input_step(folder, cp, period, cycles=16):
    """Step in fF with no electrode and an empty array: what the switches leave each cycle, with
    the other terms that the model computes for this case."""
    waves, cycles_seen, reset = integrator_run(folder, 'switches', fixed_electrode(0), cp, 0, cycles, period)
    steps, decisions = cycles_seen.steps(reset + 2, cycles_seen.rise.size - 1)
    try:
        return readout.step_ff(steps, decisions)
    except readout.ReadoutError as error:
        raise SpiceError('switches: %s' % error)


def in_flight(folder, cells, cp, code, cell, drive, period, cycles=6):
    """Shares of each phase's electrode and array charge still on their way when the phase ends,
    averaged over the cycles after the reset. The electrode's is the charge that the sense node and
    the drive plate have still to pass, (CX + cp)(re - G) - CX (K - its level), over CX x drive.
    The array's is its rail resistor's drop over the drive, as its plates still follow the rail."""
    waves, cycles_seen, reset = integrator_run(folder, 'settling', fixed_electrode(cells), cp, code, cycles, period,
                                               FLIGHT_VECTORS, fine=True)
    time, ke, re_, rx, vref, vdc, vrefa, vdca = need(
        waves, 'time', 'v(ke)', 'v(re)', 'v(rx)', 'v(vref)', 'v(vdc)', 'v(xdut.vrefa)', 'v(xdut.vdca)')
    first = reset + 2
    last = cycles_seen.rise.size - 1
    # read as each clock edge begins (its 50 % point less half of its 2 ns): right after it the
    # switch drives already kick the drive plate and the array rails
    hold_end = cycles_seen.fall[first:last] - PHASE_END_LEAD
    integrate_end = cycles_seen.rise[first + 1:last + 1] - PHASE_END_LEAD
    cx = cells * cell
    sense = cx + round(cp / (post.CELL_FF * 1e-15)) * cell

    def at(wave, when):
        try:
            return sample(time, wave, when)
        except WaveError as error:
            raise SpiceError('settling: %s' % error)

    left_hold = sense * (at(re_, hold_end) - at(rx, hold_end)) - cx * (at(ke, hold_end) - at(vref, hold_end))
    left_integrate = (sense * (at(re_, integrate_end) - at(rx, integrate_end))
                      - cx * (at(ke, integrate_end) - at(vdc, integrate_end)))
    return {
        'flight_hold': float(np.mean(left_hold)) / (cx * drive),
        'flight_integrate': float(np.mean(left_integrate)) / (-cx * drive),
        'array_flight_hold': float(np.mean(at(vdca, hold_end) - at(vdc, hold_end))) / drive,
        'array_flight_integrate': float(np.mean(at(vref, integrate_end) - at(vrefa, integrate_end))) / drive,
    }


def transistor_steps(folder, fixed, cp, code, lead, segments, period):
    """The charge bench's five-point step on the transistors, at the code of the model's search.

    The channel, electrode and switched cells are the charge bench's; the controller is left out
    and its code and one reset are driven as it drives them, which saves the 100 us of search.
    The lines move in the middle of phase 2, 12 cycles apart, as in the charge bench."""
    start = deck_parameter(INTEGRATOR_DECK, 't_clk') + period
    first = start + (1 + lead) * period - period / 4
    settings = len(STEP_LINES[0]) - 1
    moves = [first + index * segments * period for index in range(settings)]
    electrode = fixed_electrode(fixed) + spice.expand(os.path.join(ROOT, 'benches/switched_cells.spice'))
    for index, states in enumerate(STEP_LINES):
        points = ['0 %s' % level_text(states[0])]
        level = states[0]
        for when, new in zip(moves, states[1:]):
            points.append('%g %s' % (when, level_text(level)))
            points.append('%g %s' % (when + 2e-9, level_text(new)))
            level = new
        electrode.append('vsel%d sel%d 0 pwl(%s)' % (index + 1, index + 1, ' '.join(points)))
        electrode.append('xsw%d ke re vdc sel%d vdd switched_cell' % (index + 1, index + 1))
    cycles = 1 + lead + settings * segments
    waves, cycles_seen, reset = integrator_run(folder, 'steps', electrode, cp, code, cycles, period,
                                               ['v(sel%d)' % (index + 1) for index in range(len(STEP_LINES))])
    try:
        steps = post.segment_steps(cycles_seen, waves, ['v(sel%d)' % (index + 1) for index in range(len(STEP_LINES))],
                                   float(spice.environment('vdd')), cycles_seen.rise[reset + 1])
    except (WaveError, readout.ReadoutError) as error:
        raise SpiceError('steps: %s' % error)
    keys = [0, 8, 12, 14, 15]
    missing = [key for key in keys if key not in steps]
    if missing:
        raise SpiceError('steps: no cycles for settings %s' % missing)
    return np.array([steps[key] for key in keys])


def level_text(high):
    return '{vdd}' if high else '0'
