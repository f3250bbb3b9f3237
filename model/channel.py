"""Error and noise model of the hake-sense channel, run cycle by cycle.

Voltages are taken from the amplifier's trip point: g is G less the input level at which the output
sits at VTRIP, and o is O less VTRIP, so g = -o / A. Charges are in coulombs, and a charge Q pushed
into the summing node moves O by +Q / CF.
"""

from dataclasses import dataclass, field, fields

import numpy as np

from measure import readout
from measure.post import CELL_FF


@dataclass
class Parameters:
    cell: float              # one 50 fF MIM cell, F
    cfb: float               # feedback capacitor with its own wiring to G, F
    cf1: float               # integrating capacitor, F
    cf2: float               # hold capacitor, F
    c_go: float              # wiring between G and O, F
    c_g: float               # G to fixed nodes: sense line, array, CFB, wiring (not the electrode), F
    drive: float             # VREF - VDC, V
    gain: float              # amplifier DC gain, V/V
    replica_offset: float    # VTRIP less the amplifier's trip point at its input, V
    comparator_offset: float  # O - VTRIP at which the comparator trips, V
    switch_charge: float     # charge the switches leave in the integral each cycle, C
    flight_hold: float       # share of the electrode's phase-1 charge still in flight as phase 1 ends
    flight_integrate: float  # the same for phase 2
    array_flight_hold: float
    array_flight_integrate: float
    noise_charge: float      # rms charge noise per cycle, C
    source: dict = field(default_factory=dict)

    def ideal(self):
        """The drawn ratios and the same drive with every error term removed: CFB is its five cells."""
        return Parameters(cell=self.cell, cfb=readout.CFB_FF / CELL_FF * self.cell, cf1=self.cf1, cf2=self.cf2, c_go=0.0,
                          c_g=self.c_g, drive=self.drive, gain=np.inf, replica_offset=0.0,
                          comparator_offset=0.0, switch_charge=0.0, flight_hold=0.0,
                          flight_integrate=0.0, array_flight_hold=0.0, array_flight_integrate=0.0,
                          noise_charge=0.0, source={})

    def without(self, *names):
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        for name in names:
            values[name] = np.inf if name == 'gain' else 0.0
        return Parameters(**values)


def hold_output(p, c_g, o_end, q_hold):
    """O at the end of phase 1. CF2 joins G from VTRIP, where it tracked O through phase 2, so O
    starts the phase short by o/A (the finite-gain leakage) and the charge q_hold lands on CF2.
    c_g is everything at G but CF1, CF2 and the wiring to O."""
    a = p.gain
    g_end = -o_end / a
    before = c_g * g_end + p.c_go * (g_end - p.replica_offset - o_end) - p.cf2 * o_end
    denominator = -(c_g + p.c_go + p.cf2) / a - p.c_go - p.cf2
    return (before - q_hold + (p.c_go + p.cf2) * p.replica_offset) / denominator


def integrate_output(p, c_g, o_end, o_hold, q_integrate):
    """O at the end of phase 2. Plate L of CF1 rejoins G with the charge it held since the last
    phase 2, and G moves by the change of O over A, which the parasitic at G turns into charge."""
    a = p.gain
    g_hold = -o_hold / a
    g_end = -o_end / a
    before = (c_g * g_hold + p.c_go * (g_hold - p.replica_offset - o_hold)
              + p.cf1 * (g_end - p.replica_offset - o_end))
    denominator = -(c_g + p.c_go + p.cf1) / a - p.c_go - p.cf1
    return (before - q_integrate + (p.c_go + p.cf1) * p.replica_offset) / denominator


def leak_per_cycle(p, cx):
    """Share of O lost in one cycle with no plate moving."""
    c_g = p.c_g + cx
    o_hold = hold_output(p, c_g, 1e-3, 0.0)
    return 1 - integrate_output(p, c_g, 1e-3, o_hold, 0.0) / 1e-3


def reset_output(p):
    """O leaves the unity-gain reset where O = G, with CF1 empty."""
    return -p.replica_offset * p.gain / (1 + p.gain) if np.isfinite(p.gain) else -p.replica_offset


class Channel:
    """One channel: electrode cx (F), array code, and the integrator's state."""

    def __init__(self, parameters, cx, code, seed=1):
        self.p = parameters
        self.cx = cx
        self.code = code
        self.random = np.random.default_rng(seed)
        self.reset()

    @property
    def cb(self):
        return 2 * self.code * self.p.cell

    def reset(self):
        # plates rest at their phase-1 levels and the set latch forces a one
        self.o = reset_output(self.p)
        self.decision = 1
        self.feedback_high = False
        self.electrode_high = True
        self.array_high = False
        self.electrode_left = 0.0
        self.array_left = 0.0

    def plate_charges(self, electrode_high, array_high, feedback_high):
        """Charge pushed into G as the plates move to the given levels, split into the electrode's,
        the array's and the feedback plate's. A plate that rises by the drive pulls C x drive out."""
        v = self.p.drive
        electrode = -self.cx * v * (int(electrode_high) - int(self.electrode_high))
        array = -self.cb * v * (int(array_high) - int(self.array_high))
        feedback = -self.p.cfb * v * (int(feedback_high) - int(self.feedback_high))
        self.electrode_high, self.array_high, self.feedback_high = electrode_high, array_high, feedback_high
        return electrode, array, feedback

    def arrived(self, electrode, array, flight, array_flight):
        """Charge that reaches G within the phase: this phase's move less what is still in flight,
        plus what was in flight from the phase before."""
        delivered = (1 - flight) * electrode + self.electrode_left + (1 - array_flight) * array + self.array_left
        self.electrode_left = flight * electrode
        self.array_left = array_flight * array
        return delivered

    def cycle(self):
        """Phase 1 then phase 2 with the feedback set by the last decision; returns O at the end
        of phase 2 and the new decision."""
        p = self.p
        subtract = self.decision == 1

        # phase 1: electrode up, array down, feedback plate to VDC after a one
        electrode, array, feedback = self.plate_charges(True, False, not subtract)
        q_hold = self.arrived(electrode, array, p.flight_hold, p.array_flight_hold) + feedback
        o_hold = hold_output(p, p.c_g + self.cx, self.o, q_hold)

        # phase 2: the reverse, and the feedback plate to the other level
        electrode, array, feedback = self.plate_charges(False, True, subtract)
        q_integrate = self.arrived(electrode, array, p.flight_integrate, p.array_flight_integrate) + feedback
        q_integrate += p.switch_charge
        if p.noise_charge > 0:
            q_integrate += p.noise_charge * self.random.standard_normal()
        self.o = integrate_output(p, p.c_g + self.cx, self.o, o_hold, q_integrate)

        self.decision = int(self.o > p.comparator_offset)
        return self.o, self.decision

    def run(self, cycles):
        ends = np.empty(cycles)
        decisions = np.empty(cycles, dtype=int)
        for k in range(cycles):
            ends[k], decisions[k] = self.cycle()
        return ends, decisions


def search(parameters, cx, seed=1):
    """Five trials MSB first, each a reset and 16 cycles, keeping a bit on 8 or more ones."""
    code = 0
    for bit in range(4, -1, -1):
        channel = Channel(parameters, cx, code | (1 << bit), seed)
        _, decisions = channel.run(16)
        if decisions.sum() >= 8:
            code |= 1 << bit
    return code


def conversion(parameters, cx, code, cycles, seed=1):
    """Reading in fF of a conversion from a reset: Cb + CFB (2 ones - N + 1) / N."""
    channel = Channel(parameters, cx, code, seed)
    _, decisions = channel.run(cycles)
    return readout.reading_ff(code, int(decisions.sum()), cycles)


def segment_step(channel, cycles, skip=2):
    """Input step in fF as the charge bench reads it, from O at the end of each phase 2 and the
    decision that set each cycle's feedback; the first cycles of the segment are left out."""
    start = channel.o
    last = channel.decision
    ends, decisions = channel.run(cycles)
    previous_ends = np.concatenate([[start], ends[:-1]])
    setting = np.concatenate([[last], decisions[:-1]])
    steps = (ends - previous_ends)[skip:]
    return readout.step_ff(steps, setting[skip:])


def charge_steps(parameters, cells, code, settings, cycles_per_setting=12, lead_cycles=2, seed=1):
    """The charge bench's five-point step: after a reset at the searched code, segments of
    cycles_per_setting cycles with settings[i] electrode cells on, read as the bench reads them."""
    channel = Channel(parameters, cells[0] * parameters.cell, code, seed)
    channel.run(lead_cycles)
    steps = []
    for count in settings:
        channel.cx = count * parameters.cell
        steps.append(segment_step(channel, cycles_per_setting))
    return np.array(steps)


def residue_reading(channel, cycles):
    """Reading of a conversion with the integrator's own change added, so that the count's
    quantization drops out: r = CFB (sum of s) / N + CF1 x change of O / (N x drive), in fF."""
    p = channel.p
    start = channel.o
    decision = channel.decision
    signs = 0
    for _ in range(cycles):
        signs += 1 if decision == 1 else -1
        _, decision = channel.cycle()
    cfb_ff = readout.CFB_FF
    return (cfb_ff * signs + cfb_ff * (p.cf1 + p.c_go) * (channel.o - start) / (p.cfb * p.drive)) / cycles


def conversion_noise(parameters, cx, code, conversion_cycles=256, record_cycles=4096, records=16, seed=1):
    """Input-referred rms noise of a conversion, fF: the residue readings of consecutive
    conversions in noisy records against the same records without noise."""
    quiet = parameters.without('noise_charge')
    differences = []
    for record in range(records):
        # inputs spread over one feedback step so that the records see different bit patterns
        shift = (record / records - 0.5) * parameters.cfb
        for params, store in ((parameters, 'noisy'), (quiet, 'quiet')):
            channel = Channel(params, cx + shift, code, seed + record)
            readings = [residue_reading(channel, conversion_cycles)
                        for _ in range(record_cycles // conversion_cycles)]
            if store == 'noisy':
                noisy = readings
            else:
                differences.extend(np.array(noisy) - np.array(readings))
    return float(np.sqrt(np.mean(np.square(differences))))
