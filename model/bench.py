"""The model's command bench: block runs, the model, and the transistors' charge step at one corner.

signoff runs it as `python3 -m model.bench` in the project's root, with the corner in SIGNOFF_*.
"""

import json
import os
import sys

import numpy as np

from measure import post, readout
from measure.waves import WaveError

from . import blocks, channel, netlist, spice
from .spice import SpiceError

# the charge bench's settings: two of its four switched cells are on through the search
SEARCH_CELLS_ON = 2
STEP_SETTINGS = [0, 1, 2, 3, 4]
STEP_INPUTS_FF = [-100, -50, 0, 50, 100]
SEGMENT_CYCLES = 12
LEAD_CYCLES = 2
# bench capacitances are whole cells of this nominal value
NOMINAL_CELL = post.CELL_FF * 1e-15


def parameters(folder, cx, cp, period):
    """Every model parameter, each from a simulation in this run."""
    with open(spice.environment('netlist')) as handle:
        text = handle.read()
    drive = float(spice.environment('vref')) - float(spice.environment('vdc'))
    source = {}

    # capacitors: each MIM shape simulated, the wiring read from the netlist
    shapes = sorted(set(netlist.mim_shapes(text)) | {blocks.CELL_SHAPE})
    measured = blocks.capacitances(folder, shapes)
    caps = netlist.integrator_capacitors(text, lambda w, l: measured[(w, l)])
    cell = measured[blocks.CELL_SHAPE]
    with open(os.path.join(spice.ROOT, 'spice/hake_channel.spice')) as handle:
        rx_wire = netlist.node_capacitance(handle.read(), 'RX')
    array = blocks.ARRAY_UNITS * blocks.CELLS_PER_UNIT * cell
    cells = int(round(cx / NOMINAL_CELL))
    line_cells = int(round(cp / NOMINAL_CELL))
    c_g = line_cells * cell + array + caps['cfb'] + caps['g_wiring'] + rx_wire
    source['capacitors'] = 'capacitors.sp, MIM shapes of the netlist; wiring from the netlist'

    gain, replica_offset = blocks.amplifier(folder)
    source['gain'] = source['replica_offset'] = 'amp.sp (benches/amp.sp)'
    comparator_offset = blocks.comparator(folder)
    source['comparator_offset'] = 'comparator.sp (benches/blocks/comparator.sp)'

    code = -(-cells // blocks.CELLS_PER_UNIT) - 1
    sampled = blocks.noise(folder, cells, cp, code, period)
    noise_charge = float(np.hypot((caps['cf2'] + caps['c_go']) * sampled['hold'],
                                  (caps['cf1'] + caps['c_go']) * sampled['integrate']))
    source['noise_charge'] = 'noise.sp (.noise in both phases)'

    flight = blocks.in_flight(folder, cells, cp, code, cell, drive, period)
    source.update({name: 'settling.sp (channel at code %d, %d cells)' % (code, cells) for name in flight})

    model = channel.Parameters(cell=cell, cfb=caps['cfb'], cf1=caps['cf1'], cf2=caps['cf2'],
                               c_go=caps['c_go'], c_g=c_g, drive=drive, gain=gain,
                               replica_offset=replica_offset, comparator_offset=comparator_offset,
                               switch_charge=0.0, noise_charge=noise_charge, source=source, **flight)

    # switch charge: the step that an integrator run at zero input shows beyond the model's terms
    measured_zero = blocks.zero_input_step(folder, cp, period)
    probe = channel.Channel(model, 0.0, 0)
    probe.run(2)
    modelled_zero = channel.segment_step(probe, 16)
    model.switch_charge = (measured_zero - modelled_zero) / readout.CFB_FF * model.cfb * drive
    source['switch_charge'] = 'switches.sp (channel with no electrode, code 0): %.4g fF measured' % measured_zero
    return model, sampled


def main():
    try:
        folder = spice.environment('dir')
        period = blocks.deck_parameter(blocks.CHARGE_DECK, 'tper')
        switched = blocks.deck_parameter(blocks.CHARGE_DECK, 'cx_switched')
        cx = blocks.electrode_setting('cx')
        cp = blocks.electrode_setting('cp')
        model, sampled = parameters(folder, cx, cp, period)

        # model: the search and the five-point step as the charge bench runs them
        fixed = int(round((cx - switched) / NOMINAL_CELL))
        lead = fixed + SEARCH_CELLS_ON
        code = channel.search(model, lead * model.cell)
        settings = [fixed + count for count in STEP_SETTINGS]
        modelled = channel.charge_steps(model, [lead], code, settings, SEGMENT_CYCLES, LEAD_CYCLES)
        noise_ff = channel.conversion_noise(model, lead * model.cell, code)

        # transistors, at the model's code
        measured = blocks.transistor_steps(folder, fixed, cp, code, LEAD_CYCLES, SEGMENT_CYCLES, period)
    except (SpiceError, WaveError, readout.ReadoutError, OSError) as error:
        print('model: %s' % error, file=sys.stderr)
        return 1
    if not np.all(np.isfinite(modelled)) or not np.isfinite(noise_ff):
        print('model: a modelled figure is not a number', file=sys.stderr)
        return 1

    record = {name: getattr(model, name) for name in channel.Parameters.__dataclass_fields__ if name != 'source'}
    record.update({'source': model.source, 'corner': os.environ.get('SIGNOFF_CORNER', ''),
                   'cx': cx, 'cp': cp, 'code': code, 'period': period,
                   'sampled_noise_v': sampled,
                   'modelled_steps_ff': modelled.tolist(), 'measured_steps_ff': measured.tolist()})
    with open(os.path.join(folder, 'parameters.json'), 'w') as handle:
        json.dump(record, handle, indent=1)

    difference = modelled - measured
    figures = {
        'step_error_ff': float(np.max(np.abs(difference))),
        'noise_ff': noise_ff,
        'noise_cycle_ff': model.noise_charge / model.drive / model.cfb * readout.CFB_FF,
        'gain_db': 20 * np.log10(model.gain),
        'leak_ppm': 1e6 * channel.leak_per_cycle(model, cx),
        'replica_offset_mv': model.replica_offset * 1e3,
        'comparator_offset_mv': model.comparator_offset * 1e3,
        'switch_charge_ff': model.switch_charge / model.drive / model.cfb * readout.CFB_FF,
        'flight_hold_ppm': model.flight_hold * 1e6,
        'flight_integrate_ppm': model.flight_integrate * 1e6,
        'array_flight_hold_ppm': model.array_flight_hold * 1e6,
        'array_flight_integrate_ppm': model.array_flight_integrate * 1e6,
        'cfb_ff': model.cfb * 1e15,
        'cf1_pf': model.cf1 * 1e12,
        'cf2_pf': model.cf2 * 1e12,
        'code': code,
    }
    for value, name in zip(modelled, STEP_INPUTS_FF):
        figures['step_%s_ff' % label(name)] = value
    for value, name in zip(measured, STEP_INPUTS_FF):
        figures['step_%s_transistors_ff' % label(name)] = value
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))
    return 0


def label(offset):
    return '0' if offset == 0 else ('m%d' % -offset if offset < 0 else 'p%d' % offset)


if __name__ == '__main__':
    sys.exit(main())
