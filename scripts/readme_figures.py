#!/usr/bin/env python3
"""The README's figures, each read from the file that a run of `make test` writes.

usage: scripts/readme_figures.py --write README.md [--defs FILE] [--root DIR] [--shared DIR] [--bare FILE...]
       scripts/readme_figures.py --check README.md [--defs FILE] [--root DIR] [--shared DIR] [--bare FILE...]

docs/readme-figures.txt (--defs) names every figure the README states, a line each:

  fig ID | WHAT | RUN | FILE... | ROW | COLUMN
      a cell of a Markdown table in FILE (a report the run writes): the one row, of any table in
      FILE whose header has every column named, whose cells equal ROW's `column=value` pairs
      (`;` between them; `column=*` names a column the table must have, whatever its value), and
      its COLUMN; or, with ROW `lines`, the count of lines that are
      neither blank nor `#` comments in the FILEs (space between them)
  const TEXT | FILE | WORDS
      a number the README states outside the table (a limit, a constant of the design): FILE must
      hold WORDS, and WORDS the number of TEXT (or, for a percentage, that number / 100)

--write puts the table, read now, between the README's markers `<!-- figures -->` and
`<!-- figures end -->`. --check (part of `make test`, after every report is written) fails,
naming README.md:LINE, when the table there differs from the one the files hold now; when a file,
a table, a row or a column is missing or more than one row matches; when a const's file does not
hold its words; and when a figure (a number with a unit of measure, a ratio or an A x B size)
stands in the README outside the table and the fenced code blocks and is no const. A check that
cannot read its input fails; nothing is written on --check, and --write writes only a whole README.
--bare FILE...: files that hold no figure at all but the consts (cells/library.txt, whose comments
point to the reports instead). FILE may start with $SHARED (the specification's folder) or $PDK_ROOT.
"""
import argparse
import os
import re
import sys

BEGIN = '<!-- figures -->'
END = '<!-- figures end -->'

# a number with a unit of measure, a ratio (0.29x, 1.01 x) or an A x B size: what the README may
# state only inside the table or as a const
NUM = r'(?<![\w.§/+-])(\d+(?:\.\d+)?(?:e[-+]?\d+)?)'
UNITS = (r'%|fJ|pJ|aJ|nJ|fC|pC|fF|pF|ps|ns|us|ms|s|min|minutes|hours?|sites?|um2|um|nm|mm|kohm|ohm|'
         r'mV|V|uA|nA|pA|mA|MHz|GHz|x|times|cells?|rows?|devices?|runs?|checks?|cases?|placements?|'
         r'CPU|cores?|tracks?')
FIGURE = re.compile(NUM + r'(?:\s?(' + UNITS + r'))(?![\w])|' + NUM + r'\s?x\s?\d')


class Bad(Exception):
    pass


def norm(s):
    return ' '.join(s.replace('**', '').replace('`', '').split())


def read_lines(path):
    try:
        with open(path, encoding='utf-8') as f:
            return f.read().split('\n')
    except OSError as e:
        raise Bad('%s: cannot read (%s)' % (path, e.strerror))


def tables(path):
    """every Markdown table of a file: (header, [(line number, cells)])"""
    lines = read_lines(path)
    out, i = [], 0
    while i < len(lines):
        ln = lines[i].strip()
        if ln.startswith('|') and i + 1 < len(lines) and re.fullmatch(r'\|(\s*:?-+:?\s*\|)+', lines[i + 1].strip()):
            head = [norm(c) for c in ln.strip('|').split('|')]
            rows, j = [], i + 2
            while j < len(lines) and lines[j].strip().startswith('|'):
                cells = [norm(c) for c in lines[j].strip().strip('|').split('|')]
                if len(cells) != len(head):
                    raise Bad('%s:%d: a table row of %d cells under a header of %d' % (path, j + 1, len(cells), len(head)))
                rows.append((j + 1, cells))
                j += 1
            out.append((head, rows))
            i = j
        else:
            i += 1
    return out


def expand(p, root, shared):
    p = p.replace('$SHARED', shared).replace('$PDK_ROOT', os.environ.get('PDK_ROOT', '/opt/pdk'))
    return p if os.path.isabs(p) else os.path.join(root, p)


def read_defs(path):
    figs, consts = [], []
    for n, raw in enumerate(read_lines(path), 1):
        s = raw.strip()
        if not s or s.startswith('#'):
            continue
        kind, _, rest = s.partition(' ')
        parts = [p.strip() for p in rest.split('|')]
        where = '%s:%d' % (path, n)
        if kind == 'fig' and len(parts) == 6 and all(parts[:5]):
            fid, what, run, files, row, col = parts
            if row != 'lines' and not col:
                raise Bad('%s: a table figure names no column' % where)
            if any(f[0] == fid or f[1] == what for f in figs):
                raise Bad('%s: figure %s or "%s" named twice (the table is keyed by WHAT)' % (where, fid, what))
            figs.append((fid, what, run, files.split(), row, col, where))
        elif kind == 'const' and len(parts) == 3 and all(parts):
            consts.append((parts[0], parts[1], parts[2], where))
        else:
            raise Bad('%s: neither "fig ID | WHAT | RUN | FILE | ROW | COLUMN" nor "const TEXT | FILE | WORDS": %s' % (where, s))
    if not figs:
        raise Bad('%s: no figure' % path)
    return figs, consts


def value(fig, root, shared):
    """the figure's value and where it was read (file:line)"""
    fid, what, run, files, row, col, where = fig
    if row == 'lines':
        n = 0
        for f in files:
            n += sum(1 for ln in read_lines(expand(f, root, shared)) if ln.strip() and not ln.strip().startswith('#'))
        return str(n), ' '.join(files)
    if len(files) != 1:
        raise Bad('%s: a table figure reads one file' % where)
    path = expand(files[0], root, shared)
    want = []
    for pair in row.split(';'):
        k, eq, v = pair.partition('=')
        if not eq or not k.strip():
            raise Bad('%s: ROW "%s" is not column=value' % (where, pair))
        want.append((norm(k), norm(v)))
    cols = [k for k, _ in want] + [norm(col)]
    hits, tabs = [], 0
    for head, rows in tables(path):
        if not all(c in head for c in cols):
            continue
        tabs += 1
        for ln, cells in rows:
            if all(v == '*' or cells[head.index(k)] == v for k, v in want):
                hits.append((ln, cells[head.index(norm(col))]))
    if not tabs:
        raise Bad('%s: %s has no table with the columns %s' % (where, files[0], ', '.join(cols)))
    if len(hits) != 1:
        raise Bad('%s: %s: %s rows where %s' % (where, files[0], 'no' if not hits else '%d' % len(hits), row))
    ln, v = hits[0]
    if not v or v in ('-', '?'):
        raise Bad('%s:%d: figure %s is empty ("%s")' % (files[0], ln, fid, v))
    return v, '%s:%d' % (files[0], ln)


def render(figs, root, shared):
    """the table's lines, and each figure's WHAT -> (value, file:line it was read at)"""
    at = {}
    out = [BEGIN,
           '| figure | value | run | read from |',
           '|---|---|---|---|']
    for fig in figs:
        fid, what, run, files, row, col, where = fig
        v, where_read = value(fig, root, shared)
        at[what] = (v, where_read)
        if row == 'lines':
            src = ' and '.join('`%s`' % f for f in files) + ': lines that are not comments'
        else:
            src = '`%s`: %s; column "%s"' % (files[0], ', '.join(p.strip().replace('=', ' ', 1) for p in row.split(';')
                                                                 if not p.strip().endswith('=*')), col)
        out.append('| %s | %s | %s | %s |' % (what, v, run, src))
    out.append(END)
    return out, at


def check_consts(consts, root, shared):
    errs = []
    for text, f, words, where in consts:
        m = re.search(NUM, text)
        if not m:
            errs.append('%s: const "%s" holds no number' % (where, text))
            continue
        num = float(m.group(1))
        nums = [float(x) for x in re.findall(r'\d+(?:\.\d+)?(?:e[-+]?\d+)?', words)]
        if not any(abs(x - num) <= 1e-12 * max(1, num) or (text.strip().endswith('%') and abs(x * 100 - num) < 1e-9)
                   for x in nums):
            errs.append('%s: const "%s": its words "%s" do not hold its number' % (where, text, words))
            continue
        try:
            body = '\n'.join(read_lines(expand(f, root, shared)))
        except Bad as e:
            errs.append('%s: const "%s": %s' % (where, text, e))
            continue
        if words not in body:
            errs.append('%s: const "%s": %s does not hold "%s"' % (where, text, f, words))
    return errs


def untied(readme_lines, consts, path):
    allowed = {norm(t) for t, _, _, _ in consts}
    errs, fence, inside = [], False, False
    for n, ln in enumerate(readme_lines, 1):
        s = ln.strip()
        if s.startswith('```'):
            fence = not fence
            continue
        if s == BEGIN:
            inside = True
        if inside:
            inside = s != END
            continue
        if fence:
            continue
        for m in FIGURE.finditer(ln):
            t = norm(m.group(0))
            if t not in allowed:
                errs.append('%s:%d: figure "%s" is neither in the figures table nor a const of the '
                            'figures file: read it from a report (fig) or drop it' % (path, n, t))
    return errs


def main():
    ap = argparse.ArgumentParser()
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument('--write')
    g.add_argument('--check')
    ap.add_argument('--defs', default='docs/readme-figures.txt')
    ap.add_argument('--root', default='.')
    ap.add_argument('--shared', default='../shared')
    ap.add_argument('--bare', nargs='*', default=[])
    a = ap.parse_args()
    path = a.write or a.check
    try:
        figs, consts = read_defs(a.defs)
        lines = read_lines(path)
        if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
            raise Bad('%s: no single figures table between "%s" and "%s"' % (path, BEGIN, END))
        i, j = lines.index(BEGIN), lines.index(END)
        table, read_at = render(figs, a.root, a.shared)
        errs = check_consts(consts, a.root, a.shared)
        if a.check:
            have = lines[i:j + 1]
            if have != table:
                want = {what: r for what, r in zip(read_at, table[3:-1])}
                for k, r in enumerate(have[3:-1]):
                    what = r.split('|')[1].strip() if r.count('|') > 2 else r
                    if want.get(what) != r:
                        got = read_at.get(what)
                        errs.append('%s:%d: figure "%s" reads %s; %s' % (
                            path, i + 4 + k, what, r.split('|')[2].strip() if r.count('|') > 2 else r,
                            '%s holds %s' % (got[1], got[0]) if got else 'the figures file names no such figure'))
                missing = set(want) - {r.split('|')[1].strip() for r in have[3:-1] if r.count('|') > 2}
                for w in sorted(missing):
                    errs.append('%s:%d: figure "%s" missing from the table' % (path, i + 1, w))
                if not errs:
                    errs.append('%s:%d: the figures table differs from the one the files hold (order or header)' % (path, i + 1))
        errs += untied(lines, consts, path)
        for f in a.bare:
            errs += untied(read_lines(f), consts, f)
        if errs:
            for e in errs:
                print(e, file=sys.stderr)
            return 1
        if a.write:
            new = lines[:i] + table + lines[j + 1:]
            tmp = path + '.tmp'
            with open(tmp, 'w', encoding='utf-8') as f:
                f.write('\n'.join(new))
            os.replace(tmp, path)
        print('readme figures: %d figures equal to the files they are read from, %d consts held by their '
              'sources, no other figure in %s' % (len(figs), len(consts), ' '.join([path] + a.bare)))
        return 0
    except Bad as e:
        print(str(e), file=sys.stderr)
        return 1


if __name__ == '__main__':
    sys.exit(main())
