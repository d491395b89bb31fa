#!/usr/bin/env python3
"""Damages that only LVS sees (specification §2.12), made on a copy of a CDL; the CDL itself is
never changed. A test tool: it edits a copy, it is no switch of the product.

usage:
  tests/lvs_damage.py wl CDL CELL DEVICE PARAM REL OUT
      one device's W or L (PARAM w or l) times (1 + REL) in .SUBCKT CELL. REL is relative to the
      device as the kit's LVS compares it: its W after LVS joins the devices in parallel with it
      (same model, gate, bulk, L and source/drain pair: W adds up), its own L. Prints
      "DEVICE PARAM OLD -> NEW" in um.
  tests/lvs_damage.py ports CDL CELL PORT1 PORT2 OUT [--instances]
      PORT1 and PORT2 exchanged in the .SUBCKT CELL line only (a block netlist that connects CELL
      by position then connects it differently); with --instances also in every instance of CELL
      (X-lines ending in CELL), which keeps every connection (a reorder, no damage).
  tests/lvs_damage.py differs CDL1 CDL2
      what tells CDL2 from CDL1, comments aside, one item a line: "ports CELL" (the ports of a
      .SUBCKT line reordered), "W CELL DEVICE" or "L CELL DEVICE" (one value of a MOS line, the
      rest of the line equal), or "line N of CDL2: ..." (anything else).
  tests/lvs_damage.py devices CDL CELL
      the MOS devices of CELL, one a line: NAME MODEL W L PARALLEL (W and L in um; PARALLEL the
      number of devices LVS joins with it, itself included).

Bad input (no such cell, device, parameter or port, a number that is not one) stops with
FILE:LINE and exit 1, and OUT is not written; OUT is written whole or not at all.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'spice'))
import bench  # noqa: E402  (its SPICE number reader, bench.si)


class Bad(Exception):
    """Bad input: the message names FILE:LINE where there is one."""


def die(msg):
    raise Bad(msg)


def value(text, where):
    """A SPICE number with its scale suffix (0.74u, 740n, 7.4e-07), in SI units (bench.si)."""
    try:
        x = bench.si(text)
    except ValueError:
        die('%s: %r is not a number' % (where, text))
    if not math.isfinite(x):
        die('%s: %r is not a finite number' % (where, text))
    return x


def statements(path):
    """The CDL's statements: (first line number, [line indices], tokens), '+' lines joined."""
    try:
        text = open(path).read().split('\n')
    except OSError as e:
        die('%s: %s' % (path, e.strerror))
    out = []
    for i, line in enumerate(text):
        t = line.split()
        if t and t[0] == '+' and out:
            out[-1][1].append(i)
            out[-1][2].extend(t[1:])
        elif t and t[0].startswith('+') and out:
            out[-1][1].append(i)
            out[-1][2].extend([t[0][1:]] + t[1:])
        else:
            out.append((i + 1, [i], t))
    return text, out


def subckt(path, cell):
    """(text, statements, index of the .SUBCKT CELL statement, index of its .ENDS)."""
    text, st = statements(path)
    start = [k for k, s in enumerate(st) if len(s[2]) > 1 and s[2][0].upper() == '.SUBCKT' and s[2][1] == cell]
    if not start:
        die('%s: no .SUBCKT %s' % (path, cell))
    if len(start) > 1:
        die('%s:%d: .SUBCKT %s a second time (first at line %d)' % (path, st[start[1]][0], cell, st[start[0]][0]))
    for k in range(start[0] + 1, len(st)):
        if st[k][2] and st[k][2][0].upper() == '.ENDS':
            return text, st, start[0], k
        if st[k][2] and st[k][2][0].upper() == '.SUBCKT':
            break
    die('%s:%d: .SUBCKT %s has no .ENDS' % (path, st[start[0]][0], cell))


def mos(path, st, a, b):
    """The MOS devices between statements a and b: name -> dict(line, idx, model, d, g, s, b, W, L)."""
    devs = {}
    for ln, idx, t in st[a + 1:b]:
        if not t or t[0][:1].upper() != 'M':
            continue
        where = '%s:%d' % (path, ln)
        if len(t) < 6:
            die('%s: a MOS line needs NAME D G S B MODEL' % where)
        p = {}
        for tok in t[6:]:
            k, eq, v = tok.partition('=')
            if not eq:
                die('%s: %r is not NAME=VALUE' % (where, tok))
            p[k.upper()] = (k, v)
        for k in ('W', 'L'):
            if k not in p:
                die('%s: %s has no %s=' % (where, t[0], k))
        if t[0] in devs:
            die('%s: device %s a second time (first at line %d)' % (where, t[0], devs[t[0]]['line']))
        mult = value(p['M'][1], where) if 'M' in p else 1.0
        devs[t[0]] = dict(line=ln, idx=idx, model=t[5], d=t[1], g=t[2], s=t[3], b=t[4],
                          W=value(p['W'][1], where) * mult, L=value(p['L'][1], where), M=mult)
    return devs


def parallel(devs, name):
    """The devices LVS joins with NAME in parallel (itself included)."""
    a = devs[name]
    return [n for n, d in devs.items()
            if d['model'] == a['model'] and d['g'] == a['g'] and d['b'] == a['b'] and d['L'] == a['L']
            and {d['d'], d['s']} == {a['d'], a['s']}]


def write(text, out):
    tmp = out + '.tmp'
    with open(tmp, 'w') as f:
        f.write('\n'.join(text))
    os.replace(tmp, out)


def wl(cdl, cell, dev, param, rel, out):
    text, st, a, b = subckt(cdl, cell)
    devs = mos(cdl, st, a, b)
    if dev not in devs:
        die('%s:%d: .SUBCKT %s has no MOS device %s (it has %s)' % (cdl, st[a][0], cell, dev, ' '.join(devs) or 'none'))
    param = param.upper()
    if param not in ('W', 'L'):
        die('the parameter is w or l, not %r' % param)
    rel = value(rel, 'REL')
    d = devs[dev]
    group = parallel(devs, dev)
    if param == 'W':
        total = sum(devs[n]['W'] for n in group)
        new = (d['W'] + rel * total) / d['M']   # the W= of the line (the kit's reader multiplies by m)
        old = d['W'] / d['M']
    else:
        if len(group) > 1:
            die('%s:%d: %s is joined in parallel with %s by LVS, which then compares one device: '
                'an L changed on one of them is not the one device\'s L' % (cdl, d['line'], dev, ' '.join(n for n in group if n != dev)))
        old, new = d['L'], d['L'] * (1 + rel)
    if not (new > 0):
        die('%s:%d: %s %s would be %g' % (cdl, d['line'], dev, param, new))
    done = False
    for i in d['idx']:
        toks = text[i].split(' ')
        for j, tok in enumerate(toks):
            k, eq, v = tok.partition('=')
            if eq and k.upper() == param and not done:
                toks[j] = '%s=%.12gu' % (k, new * 1e6)
                done = True
        text[i] = ' '.join(toks)
    if not done:   # (a line with tabs between its fields)
        die('%s:%d: %s=: not found between single spaces' % (cdl, d['line'], param))
    write(text, out)
    return '%s %s %.12g -> %.12g' % (dev, param, old * 1e6, new * 1e6)


def ports(cdl, cell, p1, p2, out, instances):
    text, st, a, b = subckt(cdl, cell)
    ln, idx, t = st[a]
    pins = t[2:]
    for p in (p1, p2):
        if pins.count(p) != 1:
            die('%s:%d: .SUBCKT %s has %s port %s (ports: %s)' % (cdl, ln, cell, 'no' if p not in pins else 'more than one', p, ' '.join(pins)))
    if p1 == p2:
        die('%s:%d: a port exchanged with itself' % (cdl, ln))
    i1, i2 = pins.index(p1), pins.index(p2)
    new = list(pins)
    new[i1], new[i2] = p2, p1
    edits = [(idx, t[:2] + new)]
    if instances:
        n = 0
        for ln2, idx2, t2 in st:
            if t2 and t2[0][:1].upper() == 'X':
                nets = [x for x in t2[1:] if '=' not in x]
                if nets and nets[-1].lstrip('/') == cell:
                    if len(nets) - 1 != len(pins):
                        die('%s:%d: %s has %d nets, %s has %d ports' % (cdl, ln2, t2[0], len(nets) - 1, cell, len(pins)))
                    nn = list(nets[:-1])
                    nn[i1], nn[i2] = nn[i2], nn[i1]
                    edits.append((idx2, [t2[0]] + nn + [nets[-1]] + [x for x in t2[1:] if '=' in x]))
                    n += 1
        if n == 0:
            die('%s: no instance of %s' % (cdl, cell))
    for idx, toks in edits:   # a statement rewritten on its first line, its '+' lines emptied
        text[idx[0]] = ' '.join(toks)
        for i in idx[1:]:
            text[i] = '*'
    write(text, out)
    return '%s: .SUBCKT %s -> %s%s' % (cell, ' '.join(pins), ' '.join(new),
                                       ' (and %d instances)' % (len(edits) - 1) if instances else '')


def main():
    try:
        run(sys.argv[1:])
    except Bad as e:
        sys.stderr.write('lvs_damage.py: %s\n' % e)
        sys.exit(1)


def run(a):
    if len(a) == 7 and a[0] == 'wl':
        print(wl(*a[1:]))
    elif len(a) in (6, 7) and a[0] == 'ports' and (len(a) == 6 or a[6] == '--instances'):
        print(ports(a[1], a[2], a[3], a[4], a[5], len(a) == 7))
    elif len(a) == 3 and a[0] == 'differs':
        for d in differs(a[1], a[2]):
            print(d)
    elif len(a) == 3 and a[0] == 'devices':
        for n, d in devices(a[1], a[2]).items():
            print('%s %s %.12g %.12g %d' % (n, d['model'], d['W'] * 1e6, d['L'] * 1e6, d['parallel']))
    else:
        die(__doc__.split('\n\n')[1])


def differs(a, b):
    """What tells CDL B from CDL A, comments aside: one item a difference, each
    'ports CELL' (a .SUBCKT line's ports reordered), 'W CELL DEVICE' / 'L CELL DEVICE' (a MOS
    device's value, all else equal) or 'line N: ...' (anything else)."""
    def body(path):
        return [(ln, t) for ln, idx, t in statements(path)[1] if t and not t[0].startswith('*')]
    sa, sb = body(a), body(b)
    out, cell = [], None
    if len(sa) != len(sb):
        return ['%s: %d statements, %s: %d' % (a, len(sa), b, len(sb))]
    for (la, ta), (lb, tb) in zip(sa, sb):
        if ta[0].upper() == '.SUBCKT' and len(ta) > 1:
            cell = ta[1]
        if ta == tb:
            continue
        if (ta[0].upper() == tb[0].upper() == '.SUBCKT' and ta[:2] == tb[:2] and sorted(ta[2:]) == sorted(tb[2:])):
            out.append('ports %s' % ta[1])
            continue
        if ta[0][:1].upper() == 'M' and len(ta) == len(tb) and ta[:6] == tb[:6]:
            d = [x.partition('=')[0].upper() for x, y in zip(ta[6:], tb[6:]) if x != y]
            same_keys = all(x.partition('=')[0].upper() == y.partition('=')[0].upper() for x, y in zip(ta[6:], tb[6:]))
            if same_keys and len(d) == 1 and d[0] in ('W', 'L'):
                out.append('%s %s %s' % (d[0], cell, ta[0]))
                continue
        out.append('line %d of %s: %s' % (lb, b, ' '.join(tb)[:80]))
    return out


def devices(cdl, cell):
    """The MOS devices of CELL in CDL, in their order: name -> dict(model, W, L (m), parallel, line)."""
    text, st, i, j = subckt(cdl, cell)
    devs = mos(cdl, st, i, j)
    for n, d in devs.items():
        d['parallel'] = len(parallel(devs, n))
    return devs


def subckt_ports(cdl, cell):
    """The ports of .SUBCKT CELL in CDL."""
    text, st, i, j = subckt(cdl, cell)
    return st[i][2][2:]


if __name__ == '__main__':
    main()
