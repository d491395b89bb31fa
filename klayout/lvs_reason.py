# Why the kit's LVS did not match: reads the cross-reference of its database (RUN_DIR/<top>.lvsdb)
# and checks that the mismatch is the damage made, and nothing else (specification §2.12).
#   scripts/klayout.sh -r klayout/lvs_reason.py -rd lvsdb=FILE -rd expect=KIND:ARGS
# KIND:
#   device:CELL:DEVICE:PARAM  circuit CELL does not match, every other circuit does, and either
#                             (paired) its schematic device DEVICE (the CDL's name, e.g. MN1) pairs
#                             with a layout device that differs in PARAM (W or L) alone, every other
#                             device and every pin pairing as a match; or (unpaired: the compare
#                             could pair no device once DEVICE differs, as in a cross-coupled pair)
#                             both sides hold the same devices of each class and the same pins, and
#                             DEVICE's PARAM value is on no layout device of its class
#   ports:TOP:CELL            circuit CELL matches (a cell's own compare pairs its ports by name)
#                             and TOP does not; every other circuit matches
# Prints one line with the reason found; exit 0 when it is the expected one, 1 otherwise (a missing
# or unreadable database, a cross-reference without the circuit: no verdict, exit 1).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from template import fail  # noqa: E402

X = pya.NetlistCrossReference
NAMES = {X.Match: 'match', X.MatchWithWarning: 'match-with-warning', X.Mismatch: 'mismatch',
         X.NoMatch: 'no-match', X.Skipped: 'skipped', X.None_: 'none'}
try:
    path, expect = lvsdb, expect  # noqa: F821  (given with -rd)
except NameError:
    fail('lvs_reason.py: needs -rd lvsdb=FILE -rd expect=KIND:ARGS')
if not os.path.isfile(path) or os.path.getsize(path) == 0:
    fail('lvs_reason.py: %s: no LVS database' % path)
db = pya.LayoutVsSchematic()
try:
    db.read(path)
except RuntimeError as e:
    fail('lvs_reason.py: %s: not an LVS database: %s' % (path, str(e).split('\n')[0]))
xref = db.xref()
if xref is None:
    fail('lvs_reason.py: %s: no cross-reference (the compare did not run)' % path)
circuits = {}
for cp in xref.each_circuit_pair():
    a, b = cp.first(), cp.second()
    circuits[(a or b).name.lower()] = cp
if not circuits:
    fail('lvs_reason.py: %s: the cross-reference holds no circuit' % path)


def status(cp):
    return NAMES.get(cp.status(), str(cp.status()))


def primary(d):
    def yes(p):   # a property in KLayout's own Python, a method in the klayout module
        return p.is_primary() if callable(p.is_primary) else p.is_primary
    return {p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions() if yes(p)}


def others_match(skip):
    """Names of the circuit pairs other than SKIP that do not match."""
    return ['%s (%s)' % (n, status(cp)) for n, cp in sorted(circuits.items())
            if n not in skip and cp.status() not in (X.Match, X.MatchWithWarning)]


kind, _, args = expect.partition(':')
if kind == 'device':
    try:
        cell, dev, param = args.split(':')
    except ValueError:
        fail('lvs_reason.py: expect=device:CELL:DEVICE:PARAM, got %r' % expect)
    param = param.upper()
    cp = circuits.get(cell.lower())
    if cp is None:
        fail('lvs_reason.py: %s: no circuit %s in the cross-reference' % (path, cell))
    want = dev[1:] if dev[:1].upper() == 'M' else dev   # KLayout's reader drops the element letter
    if cp.status() in (X.Match, X.MatchWithWarning):
        print('lvs_reason: NOT the damage: circuit %s matches' % cell)
        sys.exit(1)
    rest = others_match({cell.lower()})
    if rest:
        print('lvs_reason: NOT the damage alone: other circuits do not match: ' + ', '.join(rest))
        sys.exit(1)
    lay, sch = cp.first(), cp.second()
    if lay is None or sch is None:
        fail('lvs_reason.py: %s: circuit %s has no %s side' % (path, cell, 'layout' if lay is None else 'schematic'))
    # paired: the compare pairs DEVICE with a layout device that differs in PARAM alone, and every
    # other device and every pin pairs as a match
    hit, wrong = None, []
    for dp in xref.each_device_pair(cp):
        a, b = dp.first(), dp.second()
        if b is not None and b.name.upper() == want.upper():
            hit = (dp, a, b)
        elif a is None or b is None or dp.status() != X.Match:
            wrong.append('%s/%s %s' % (a.expanded_name() if a else '-', b.expanded_name() if b else '-', NAMES.get(dp.status())))
    bad_pins = ['%s/%s' % (pp.first().name() if pp.first() else '-', pp.second().name() if pp.second() else '-')
                for pp in xref.each_pin_pair(cp) if pp.first() is None or pp.second() is None or pp.status() != X.Match]
    if hit is not None and hit[1] is not None and not wrong and not bad_pins:
        dp, a, b = hit
        pa, pb = primary(a), primary(b)
        diff = sorted(k for k in pb if abs(pa.get(k, 0.0) - pb[k]) > 1e-9 * max(abs(pb[k]), 1e-12))
        if diff != [param] or dp.status() == X.Match:
            print('lvs_reason: NOT the damage alone: %s pairs as %s, differing in %s' % (dev, NAMES.get(dp.status()), ','.join(diff) or 'nothing'))
            sys.exit(1)
        print('lvs_reason: %s: device %s %s %.10g (layout) against %.10g (schematic), %s; the rest matches'
              % (cell, dev, param, pa[param], pb[param], NAMES.get(dp.status())))
        sys.exit(0)
    # unpaired: once DEVICE differs the compare pairs no device (a symmetric pair, e.g. a cross-coupled
    # one, leaves it no way to tell which is which); then what the database holds must still say that
    # DEVICE's PARAM is all that differs: the same devices of each class and the same pins on both
    # sides, and DEVICE's value on no layout device of its class
    sd = [d for d in sch.each_device() if d.name.upper() == want.upper()]
    if len(sd) != 1:
        print('lvs_reason: NOT the damage: no schematic device %s in %s' % (dev, cell))
        sys.exit(1)
    sd = sd[0]
    cls = sd.device_class().name
    v = primary(sd).get(param)
    if v is None:
        fail('lvs_reason.py: device %s has no parameter %s' % (dev, param))

    def count(c):
        n = {}
        for d in c.each_device():
            n[d.device_class().name] = n.get(d.device_class().name, 0) + 1
        return n
    why = []
    if count(lay) != count(sch):
        why.append('devices per class differ: layout %s, schematic %s' % (count(lay), count(sch)))
    pl = sorted(p.name().upper() for p in lay.each_pin())
    ps = sorted(p.name().upper() for p in sch.each_pin())
    if pl != ps:
        why.append('pins differ: layout %s, schematic %s' % (' '.join(pl), ' '.join(ps)))
    same = ['#%d' % d.id() for d in lay.each_device() if d.device_class().name == cls
            and abs(primary(d).get(param, 0.0) - v) <= 1e-9 * abs(v)]
    if same:
        why.append('%s %s %.10g is on layout device(s) %s too' % (dev, param, v, ' '.join(same)))
    if why:
        print('lvs_reason: NOT the damage alone: the compare does not show %s as the one device that differs, and %s'
              % (dev, '; '.join(why)))
        sys.exit(1)
    print('lvs_reason: %s: the compare pairs no device once %s differs (%s); %s %.10g is on no layout %s, '
          'the devices of each class and the pins are the same on both sides' % (cell, dev, '; '.join(wrong[:3]) + (' ...' if len(wrong) > 3 else ''), param, v, cls))
elif kind == 'ports':
    try:
        top, cell = args.split(':')
    except ValueError:
        fail('lvs_reason.py: expect=ports:TOP:CELL, got %r' % expect)
    why = []
    for n in (top, cell):
        if n.lower() not in circuits:
            fail('lvs_reason.py: %s: no circuit %s in the cross-reference' % (path, n))
    if circuits[cell.lower()].status() not in (X.Match, X.MatchWithWarning):
        why.append('circuit %s itself does not match (%s)' % (cell, status(circuits[cell.lower()])))
    if circuits[top.lower()].status() in (X.Match, X.MatchWithWarning):
        why.append('%s matches' % top)
    rest = others_match({top.lower(), cell.lower()})
    if rest:
        why.append('other circuits do not match: ' + ', '.join(rest))
    if why:
        print('lvs_reason: NOT the port order alone: ' + '; '.join(why))
        sys.exit(1)
    print('lvs_reason: %s matches by its port names; %s, which connects it by position, does not (%s)'
          % (cell, top, status(circuits[top.lower()])))
else:
    fail('lvs_reason.py: expect=device:... or ports:..., got %r' % expect)
