"""The block benches' shared input: a block bench spec (block/sim/<design>.yaml), the corners of
specification §3 (tech/corners.txt), and the expected output of a block's function.

Read by spice/block_bench.py (the block after extraction) and spice/static_ref.py (the same
function from the kit's cells). Every error names file:line and exits 1.
"""
import os
import sys

import yaml

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

SPEC_KEYS = {'design', 'phases', 'cycles', 'skip', 'load', 'inputs', 'outputs', 'function', 'start', 'reference'}
FUNCTIONS = ('accumulate_xor', 'delay')
REFERENCES = ('serial_adder', 'register')


def die(msg):
    sys.stderr.write(msg + '\n')
    sys.exit(1)


def si(s):
    """A SPICE number with its unit letter (bench.si), or ValueError naming it."""
    try:
        return bench.si(s)
    except (ValueError, IndexError):
        raise ValueError("'%s' is not a number" % s)


def bits(data):
    return [ch for ch in str(data) if ch in '01']


subckt_pins = bench.subckt_pins


def corners(path=os.path.join(ROOT, 'tech', 'corners.txt')):
    """corner -> dict(mos, res, vdd, temp, rc), in file order."""
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            t = line.split('#')[0].split()
            if not t:
                continue
            if len(t) != 6:
                die('%s:%d: expected: corner mos-models resistors vdd temperature rc-rules' % (path, n))
            try:
                vdd, temp = float(t[3]), float(t[4])
            except ValueError:
                die('%s:%d: vdd and temperature must be numbers' % (path, n))
            if t[0] in out:
                die('%s:%d: corner %s twice' % (path, n, t[0]))
            out[t[0]] = dict(mos=t[1], res=t[2], vdd=vdd, temp=temp, rc=t[5])
    return out


def corner(name):
    c = corners()
    if name not in c:
        die('%s: no corner %s (corners: %s)' % (os.path.join(ROOT, 'tech', 'corners.txt'), name, ' '.join(c)))
    return c[name]


def load(path):
    """The spec as a dict, checked; errors name the line of the offending key."""
    try:
        text = open(path).read()
        node = yaml.compose(text)
        spec = yaml.safe_load(text)
    except (OSError, yaml.YAMLError) as e:
        die('%s: %s' % (path, e))
    if not isinstance(spec, dict):
        die('%s:1: expected a mapping of %s' % (path, ', '.join(sorted(SPEC_KEYS))))
    line = {k.value: k.start_mark.line + 1 for k, _ in node.value}
    # the line of each item of the inputs and outputs lists
    items = {k.value: [i.start_mark.line + 1 for i in v.value] for k, v in node.value
             if k.value in ('inputs', 'outputs') and isinstance(v, yaml.SequenceNode)}

    def bad(key, msg, i=None):
        n = items[key][i] if i is not None and key in items and i < len(items[key]) else line.get(key, 1)
        die('%s:%d: %s' % (path, n, msg))

    for k in spec:
        if k not in SPEC_KEYS:
            bad(k, "unknown key '%s'" % k)
    for k in ('design', 'phases', 'cycles', 'inputs', 'outputs', 'function'):
        if k not in spec:
            die('%s:1: no %s' % (path, k))
    if spec['phases'] not in (4, 6):
        bad('phases', 'phases must be 4 or 6 (specification §4.1)')
    spec.setdefault('skip', 1)
    if not isinstance(spec['cycles'], int) or not isinstance(spec['skip'], int) or not 0 < spec['skip'] < spec['cycles']:
        bad('cycles', 'cycles and skip must be integers with 0 < skip < cycles')
    try:
        spec['load_f'] = si(spec.get('load', '5f'))
    except ValueError as e:
        bad('load', str(e))
    if not isinstance(spec['inputs'], list) or not isinstance(spec['outputs'], list):
        bad('inputs', 'inputs and outputs are lists')
    for n, inp in enumerate(spec['inputs']):
        if not isinstance(inp, dict) or len(inp.get('pins', [])) != 2 or not isinstance(inp.get('phase'), int) \
                or 'data' not in inp:
            bad('inputs', 'an input is {pins: [x, xb], phase: K, data: "0110.."} (dual-rail)', n)
        if len(bits(inp['data'])) < spec['cycles'] or len(bits(inp['data'])) != len(str(inp['data'])):
            bad('inputs', 'input %s: data must be %d or more bits 0/1' % (inp['pins'][0], spec['cycles']), n)
        if 'follows' in inp:
            lead = [i for i in spec['inputs'] if inp['follows'] in i['pins'] and i is not inp]
            if not lead or bits(lead[0]['data']) != bits(inp['data']):
                bad('inputs', 'input %s follows %s, which is not another input with the same data'
                    % (inp['pins'][0], inp['follows']), n)
    for n, o in enumerate(spec['outputs']):
        if not isinstance(o, dict) or len(o.get('pins', [])) != 2 or not isinstance(o.get('phase'), int):
            bad('outputs', 'an output is {pins: [y, yb], phase: K}', n)
    fn = spec['function']
    if not isinstance(fn, dict) or fn.get('kind') not in FUNCTIONS:
        bad('function', 'function kind must be one of %s' % ', '.join(FUNCTIONS))
    pins_in = [i['pins'][0] for i in spec['inputs']]
    pins_out = [o['pins'][0] for o in spec['outputs']]
    if fn.get('input') not in pins_in or fn.get('output') not in pins_out:
        bad('function', 'function input must be one of %s and output one of %s' % (pins_in, pins_out))
    st = spec.get('start')
    if st is not None:
        if not isinstance(st, dict) or st.get('pins') not in [o['pins'] for o in spec['outputs']] \
                or st.get('value') not in (0, 1) or not isinstance(st.get('phase'), int):
            bad('start', 'start is {pins: [y, yb] (an output), phase: K, value: 0|1}')
    ref = spec.get('reference')
    if ref is not None and (not isinstance(ref, dict) or ref.get('kind') not in REFERENCES):
        bad('reference', 'reference kind must be one of %s' % ', '.join(REFERENCES))
    if fn['kind'] == 'accumulate_xor' and st is None:
        bad('function', 'an accumulating function needs a defined start (start:)')
    return spec


def expected(spec):
    """The function's output bit per data cycle: {cycle: bit}."""
    fn = spec['function']
    inp = [i for i in spec['inputs'] if i['pins'][0] == fn['input']][0]
    d = [int(b) for b in bits(inp['data'])][:spec['cycles']]
    if fn['kind'] == 'delay':
        return {c: d[c] for c in range(spec['cycles'])}
    s = spec['start']['value']
    out = {}
    for c in range(spec['cycles']):
        s ^= d[c]
        out[c] = s
    return out
