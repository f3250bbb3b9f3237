"""Figures of the channel benches, read from the waveforms that each deck writes.

Run after a deck as `python3 -m measure.post BENCH`; it reads $SIGNOFF_DIR/BENCH.dat and the
corner's SIGNOFF_VDD and SIGNOFF_CX, and prints each figure as name = value. Any missing or
unreadable input exits non-zero with no figure printed.
"""

import os
import sys

import numpy as np

from .cycles import O_LEAD, Cycles
from .readout import ReadoutError, baseline_ff, fit_error_ff, reading_ff, step_ff, step_ff_with_gain, step_gain
from .waves import WaveError, crossings, load, need, sample, word

CELL_FF = 50.0
UNITS = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}


def spice_number(text):
    text = text.strip().lower()
    if text and text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def setting(name):
    value = os.environ.get('SIGNOFF_' + name.upper())
    if value is None:
        raise WaveError('SIGNOFF_%s is not set' % name.upper())
    return spice_number(value)


def first_rise(waves, name, level=0.5):
    edges = crossings(waves['time'], need(waves, name)[0], level, rising=True)
    if edges.size == 0:
        raise WaveError('%s never rises' % name)
    return edges[0]


def channel_figures(waves, vdd, cx_ff, cycles_per_conversion, extra_ff=0.0):
    cycles = Cycles(waves, vdd)
    cal = first_rise(waves, 'v(cal_done)')
    done = crossings(waves['time'], waves['v(conv_done)'], 0.5, rising=True)
    done = done[done > cal]
    if done.size == 0:
        raise WaveError('no conversion ended after the search')
    code = word(waves, 'v(code%d)', 5, done[0] + 5e-9)
    ones = word(waves, 'v(ones%d)', 9, done[0] + 5e-9)
    reading = reading_ff(code, ones, cycles_per_conversion)

    # excursion of O from VTRIP, where it leaves reset, over the conversion with the reset cycle and
    # its follower left out: settled at the end of each phase, and the largest transient anywhere
    first = cycles.index_after(cal) + 2
    last = cycles.index_after(done[0])
    time, o, centre = need(waves, 'time', 'v(xdut.o)', 'v(xdut.vtrip)')
    ends = np.concatenate([cycles.rise[first + 1:last], cycles.fall[first:last - 1]]) - O_LEAD
    settled = sample(time, o, ends) - sample(time, centre, ends)
    window = (time > cycles.rise[first]) & (time < cycles.rise[last - 1])
    return {
        'code': code,
        'ones': ones,
        'reading_ff': reading,
        'error_ff': reading - (cx_ff + extra_ff),
        'o_peak_v': float(np.max(np.abs(settled))),
        'o_transient_v': float(np.max(np.abs(o[window] - centre[window]))),
    }, cycles, cal, done[0]


def phase_ends(cycles, first, last):
    """Instants 10 ns before the end of phase 1 and of phase 2 in cycles first..last-1."""
    return cycles.fall[first:last] - 10e-9, cycles.rise[first + 1:last + 1] - 10e-9


def tx_shortfall(waves, cycles, first, last):
    """Worst distance of the electrode's drive plate from its level 10 ns before each phase ends, mV."""
    time, ke, vref, vdc = need(waves, 'time', 'v(ke)', 'v(vref)', 'v(vdc)')
    end1, end2 = phase_ends(cycles, first, last)
    short1 = sample(time, vref, end1) - sample(time, ke, end1)
    short2 = sample(time, ke, end2) - sample(time, vdc, end2)
    return 1e3 * float(np.max(np.abs(short1))), 1e3 * float(np.max(np.abs(short2)))


def segment_steps(cycles, waves, select, vdd, after):
    """Input step in fF for each setting of the bench's selection lines, one value a setting.

    select lists the bench's switch lines; a cycle belongs to the setting read at its middle, and
    the cycle in which a line moved, with the one after it, is left out."""
    time = waves['time']
    middle = cycles.rise[:-1] + cycles.period / 2
    setting_of = np.zeros(middle.size, dtype=int)
    for line in select:
        setting_of = 2 * setting_of + (sample(time, need(waves, line)[0], middle) > vdd / 2)
    start = cycles.index_after(after)
    groups = {}
    for k in range(start + 2, middle.size - 1):
        if setting_of[k] != setting_of[k - 1] or setting_of[k - 1] != setting_of[k - 2]:
            continue
        groups.setdefault(int(setting_of[k]), []).append(k)
    # a segment whose input overloads the loop holds one kind of decision only: its steps are then
    # scaled by the gain of the segments that hold both
    collected = {}
    for key, members in groups.items():
        steps, decisions = [], []
        for k in members:
            s, d = cycles.steps(k, k + 1)
            steps.extend(s)
            decisions.extend(d)
        collected[key] = (steps, decisions)
    gains = []
    for steps, decisions in collected.values():
        try:
            gains.append(step_gain(steps, decisions))
        except ReadoutError:
            pass
    if not gains:
        raise ReadoutError('no segment holds both kinds of decision')
    result = {}
    for key, (steps, decisions) in collected.items():
        try:
            result[key] = step_ff(steps, decisions)
        except ReadoutError:
            result[key] = step_ff_with_gain(steps, decisions, float(np.mean(gains)))
    return result


def bench_channel(waves, vdd, cx_ff):
    figures, _, _, _ = channel_figures(waves, vdd, cx_ff, 128)
    return figures


def line_in_flight(waves, cycles, first, last, c_line_ff, drive_v):
    """Worst charge still on its way through the sense line 10 ns before each phase ends, as fF of
    electrode: the capacitance at the electrode end times the voltage across the line."""
    time, re, rx = need(waves, 'time', 'v(re)', 'v(rx)')
    end1, end2 = phase_ends(cycles, first, last)
    across1 = sample(time, re, end1) - sample(time, rx, end1)
    across2 = sample(time, re, end2) - sample(time, rx, end2)
    scale = c_line_ff / drive_v
    return scale * float(np.max(np.abs(across1))), scale * float(np.max(np.abs(across2)))


def joined_in_reset(waves, cycles, cal):
    """Time from the start of the conversion's reset cycle to the extra cells joining, in ns; fails
    unless they joined inside that cycle."""
    joined = first_rise(waves, 'v(sel_extra)', waves['v(sel_extra)'].max() / 2)
    resets = [k for k in np.nonzero(cycles.reset)[0] if cycles.rise[k] > cal]
    if not resets:
        raise WaveError('no reset cycle after the search')
    k = resets[0]
    if not cycles.rise[k] <= joined < cycles.rise[k + 1]:
        raise WaveError('the extra cells joined at %.3f us, outside the reset cycle %.3f to %.3f us'
                        % (joined * 1e6, cycles.rise[k] * 1e6, cycles.rise[k + 1] * 1e6))
    return 1e9 * (joined - cycles.rise[k])


def bench_convert(waves, vdd, cx_ff):
    extra_ff = 2 * CELL_FF
    figures, cycles, cal, done = channel_figures(waves, vdd, cx_ff, 96, extra_ff=extra_ff)
    figures['join_after_reset_ns'] = joined_in_reset(waves, cycles, cal)
    first = cycles.index_after(cal) + 2
    last = cycles.index_after(done) - 1
    short1, short2 = tx_shortfall(waves, cycles, first, last)
    figures['tx_short1_mv'] = short1
    figures['tx_short2_mv'] = short2
    drive = float(np.median(waves['v(vref)'] - waves['v(vdc)']))
    line1, line2 = line_in_flight(waves, cycles, first, last, setting('cp') * 1e15 + cx_ff + extra_ff, drive)
    figures['line1_ff'] = line1
    figures['line2_ff'] = line2
    return figures


def bench_charge(waves, vdd, cx_ff):
    cycles = Cycles(waves, vdd)
    cal = first_rise(waves, 'v(cal_done)')
    code = word(waves, 'v(code%d)', 5, cal + 5e-9)
    steps = segment_steps(cycles, waves, ['v(sel1)', 'v(sel2)', 'v(sel3)', 'v(sel4)'], vdd, cal)
    # the lines switch in one at a time: 0, 1, 3, 7, 15 cells of 50 fF on, the search ran with 2
    order = [(0, 'm100'), (8, 'm50'), (12, '0'), (14, 'p50'), (15, 'p100')]
    missing = [key for key, _ in order if key not in steps]
    if missing:
        raise WaveError('no cycles for settings %s' % missing)
    inputs = np.array([-100.0, -50.0, 0.0, 50.0, 100.0])
    values = np.array([steps[key] for key, _ in order])
    figures = {'step_%s_ff' % name: steps[key] for key, name in order}
    figures['fit_error_ff'] = fit_error_ff(inputs, values)
    figures['trim_residual_ff'] = cx_ff - baseline_ff(code)
    figures['code'] = code
    return figures


def bench_parasitic(waves, vdd, cx_ff):
    cycles = Cycles(waves, vdd)
    cal = first_rise(waves, 'v(cal_done)')
    steps = segment_steps(cycles, waves, ['v(sel_extra)', 'v(sel_cp)'], vdd, cal)
    if 3 not in steps or 2 not in steps:
        raise WaveError('no cycles with the extra cells on, with and without cp')
    return {
        'step_cp_ff': steps[3],
        'step_nocp_ff': steps[2],
        'shift_ff': steps[3] - steps[2],
    }


def reset_levels(time, o, vtrip, reset, vdd, until):
    """O where each integrator reset before until ends, 5 ns before the reset switch opens (R falls):
    lowest and highest level in V, and the largest distance from VTRIP in mV."""
    ends = crossings(time, reset, vdd / 2, rising=False)
    ends = ends[ends < until]
    if ends.size == 0:
        raise WaveError('no reset ended before the search was done')
    at_end = sample(time, o, ends - 5e-9)
    offset = at_end - sample(time, vtrip, ends - 5e-9)
    return float(at_end.min()), float(at_end.max()), 1e3 * float(np.max(np.abs(offset)))


def bench_cal(waves, vdd, cx_ff):
    cycles = Cycles(waves, vdd)
    release = first_rise(waves, 'v(rstn_s)', vdd / 2)
    cal = first_rise(waves, 'v(cal_done)')
    code = word(waves, 'v(code%d)', 5, cal + 5e-9)
    figures = {
        'done_us': 1e6 * (cal - release),
        'residual_ff': cx_ff - baseline_ff(code),
        'code': code,
    }
    for index, count in enumerate(cycles.trials()[:5]):
        figures['ones_trial%d' % (index + 1)] = count
    time, o, vtrip, reset, vref, vdc, vdd_node = need(
        waves, 'time', 'v(xdut.o)', 'v(xdut.vtrip)', 'v(xdut.r)', 'v(vref)', 'v(vdc)', 'v(vdd)')
    lowest, highest, offset = reset_levels(time, o, vtrip, reset, vdd, cal)
    figures['o_reset_min_v'] = lowest
    figures['o_reset_max_v'] = highest
    figures['o_reset_offset_mv'] = offset
    figures['vref_over_vdd_mv'] = 1e3 * float(np.max(vref - vdd_node))
    figures['vdc_over_vdd_mv'] = 1e3 * float(np.max(vdc - vdd_node))
    return figures


BENCHES = {
    'channel': bench_channel,
    'convert': bench_convert,
    'charge': bench_charge,
    'parasitic': bench_parasitic,
    'cal': bench_cal,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print('usage: python3 -m measure.post {%s}' % ','.join(sorted(BENCHES)), file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = os.environ.get('SIGNOFF_DIR', '.')
        waves = load(os.path.join(folder, bench + '.dat'))
        figures = BENCHES[bench](waves, setting('vdd'), setting('cx') * 1e15)
    except (WaveError, ReadoutError) as error:
        print('%s: %s' % (bench, error), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
