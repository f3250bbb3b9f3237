"""Capacitors of the integrator as the simulated netlist draws them, schematic or extracted."""

import re

from .spice import SpiceError

MIM = 'sky130_fd_pr__cap_mim_m3_1'
UNITS = {'a': 1e-18, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}


def number(text):
    text = text.strip().lower()
    match = re.fullmatch(r'([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])?[a-z]*', text)
    if not match:
        raise SpiceError('not a number: %r' % text)
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix == 'meg':
        return value * 1e6
    return value * UNITS[suffix] if suffix else value


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined; its port list first."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        else:
            lines.append(raw)
    inside = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == '.subckt' and len(words) > 1 and words[1] == name:
            inside = [words[2:]]
            continue
        if inside is not None:
            if words[0].lower() == '.ends':
                return inside
            if not words[0].startswith('*'):
                inside.append(words)
    raise SpiceError('no subcircuit %s in the netlist' % name)


def parameters_of(words):
    values = {}
    for word in words:
        if '=' in word:
            key, value = word.split('=', 1)
            values[key.lower()] = value
    return values


def integrator_capacitors(text, capacitance_of):
    """CFB, CF1, CF2, their wiring and the wiring at G, from hake_integrator in the netlist.

    capacitance_of(w, l) is one MIM's capacitance at the corner. The MIMs at G are CFB's cells
    and their other plate is FBP; of the two MIMs at O the larger is CF1 (its other plate is L)
    and the smaller CF2 (plate F2). Wiring from G to FBP counts as CFB."""
    body = subcircuit(text, 'hake_integrator')
    mims, wires = [], []
    for words in body[1:]:
        name = words[0].lower()
        if name.startswith('x') and MIM in words:
            index = words.index(MIM)
            nodes = words[1:index]
            values = parameters_of(words[index + 1:])
            if len(nodes) != 2 or 'w' not in values or 'l' not in values:
                raise SpiceError('unreadable MIM line: %s' % ' '.join(words))
            count = number(values.get('m', '1'))
            mims.append((nodes[0], nodes[1], count * capacitance_of(number(values['w']), number(values['l']))))
        elif name.startswith('c') and len(words) >= 4:
            wires.append((words[1], words[2], number(words[3])))

    def other(a, b, node):
        return b if a == node else a if b == node else None

    at_g = [(other(a, b, 'G'), c) for a, b, c in mims if other(a, b, 'G') and a != b]
    if len(at_g) != 5 or len({node for node, _ in at_g}) != 1:
        raise SpiceError('expected five CFB cells between G and one plate, found %d' % len(at_g))
    plate = at_g[0][0]
    at_o = sorted([(c, other(a, b, 'O')) for a, b, c in mims if other(a, b, 'O') and a != b], reverse=True)
    if len(at_o) != 2:
        raise SpiceError('expected CF1 and CF2 at O, found %d capacitors' % len(at_o))

    wiring = {}
    for a, b, c in wires:
        node = other(a, b, 'G')
        if node is not None and a != b:
            wiring[node] = wiring.get(node, 0.0) + c
    cfb_wiring = wiring.pop(plate, 0.0)
    c_go = wiring.pop('O', 0.0)
    return {
        'cfb': sum(c for _, c in at_g) + cfb_wiring,
        'cfb_wiring': cfb_wiring,
        'cf1': at_o[0][0],
        'cf2': at_o[1][0],
        'c_go': c_go,
        'g_wiring': sum(wiring.values()),
    }


def mim_shapes(text):
    """(w, l) of every MIM in hake_integrator, once each."""
    shapes = set()
    for words in subcircuit(text, 'hake_integrator')[1:]:
        if words[0].lower().startswith('x') and MIM in words:
            values = parameters_of(words[words.index(MIM) + 1:])
            shapes.add((number(values['w']), number(values['l'])))
    return sorted(shapes)


def node_capacitance(text, node):
    """Plain capacitors from node to anything in a SPICE file's own lines (the channel's wire loads)."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith('c') and node in (words[1], words[2]):
            total += number(words[3])
    return total
