#!/usr/bin/env python3
"""The project's copies of the specification's values against the specification itself:
  - tech/corners.txt against the table of specification §3 (corner, MOS models, resistors, Vdd,
    temperature, RC rules), row for row;
  - every target of the targets files (block/sim/targets.txt, spice/targets.txt): its words appear
    in the paragraph of its section, and a limit the words state (a factor "0.5x" / "0.5 x", a
    percentage "95 %") is the target's limit; a target whose words state no number has the limit 1
    (a ratio "below it", "E(1 us) <= E(10 ns)") or none (a function). Words "ROW; COLUMN; ENTRY"
    name an entry of a table of the section (§6): the row whose first cell is ROW, the column
    headed COLUMN, and the entry must begin with ENTRY. A section without a dot (§6) is the whole
    of its heading.
usage: check_spec_values.py SPECIFICATION CORNERS TARGETS...   (exit 1 with every difference named)
"""
import re
import sys


def section_lines(spec, sec):
    """The lines under the heading "## N." of a section without a dot."""
    out, on = [], False
    for line in spec.split('\n'):
        if line.startswith('## '):
            on = line.startswith('## %s.' % sec)
        elif on:
            out.append(line)
    return out


def table_entry(lines, row, col):
    """The entry of the table among LINES in the row whose first cell is ROW, column headed COL."""
    head = None
    for line in lines:
        if not line.startswith('|') or '---' in line:
            continue
        cells = [c.strip() for c in line.strip().strip('|').split('|')]
        if head is None:
            head = cells
        elif cells[0] == row and col in head and head.index(col) < len(cells):
            return cells[head.index(col)]
    return None


def section_text(spec, sec):
    """The paragraph(s) of section N.M ("N.M text..." lines or "| N.M |" table rows)."""
    if '.' not in sec:
        return ' '.join(' '.join(section_lines(spec, sec)).split())
    out, on = [], False
    for line in spec.split('\n'):
        m = re.match(r'^(\d+\.\d+)\s', line)
        if m:
            on = m.group(1) == sec
        elif line.startswith('#'):
            on = False
        if on or re.match(r'^\|\s*%s\s*\|' % re.escape(sec), line):
            out.append(line)
    return ' '.join(' '.join(out).split())


def main():
    spec_path, corners_path, targets_paths = sys.argv[1], sys.argv[2], sys.argv[3:]
    spec = open(spec_path).read()
    errs = []
    # §3 corners
    rows = {}
    in3 = False
    for line in spec.split('\n'):
        if line.startswith('## '):
            in3 = line.startswith('## 3.')
            continue
        if in3 and line.startswith('|') and '`' not in line and '---' not in line:
            cells = [c.strip() for c in line.strip('|').split('|')]
            if len(cells) == 6 and cells[0] != 'corner':
                rows[cells[0]] = cells
    ours = {}
    for n, line in enumerate(open(corners_path), 1):
        t = line.split('#')[0].split()
        if t:
            ours[t[0]] = (n, t)
    if not rows:
        errs.append('%s: no corner table in §3' % spec_path)
    for name, cells in rows.items():
        if name not in ours:
            errs.append('%s: corner %s of specification §3 missing' % (corners_path, name))
            continue
        n, t = ours[name]
        vdd = float(re.sub(r'[^0-9.]', '', cells[3]))
        temp = float(cells[4].replace('C', '').replace('−', '-').strip())
        want = [name, cells[1], cells[2], vdd, temp, cells[5]]
        got = [t[0], t[1], t[2], float(t[3]), float(t[4]), t[5]]
        if want != got:
            errs.append('%s:%d: %s differs from specification §3 %s' % (corners_path, n, got, want))
    for name in ours:
        if name not in rows:
            errs.append('%s:%d: corner %s is not in specification §3' % (corners_path, ours[name][0], name))
    # targets
    nt = 0
    for targets_path, n, line in ((t, n, line) for t in targets_paths for n, line in enumerate(open(t), 1)):
        s = line.strip()
        if not s or s.startswith('#'):
            continue
        f = [x.strip() for x in s.split('|')]
        if len(f) != 3:
            errs.append('%s:%d: expected three fields split by |' % (targets_path, n))
            continue
        nt += 1
        expr, sec, words = f
        sec = sec.lstrip('§')
        text = section_text(spec, sec)
        if not text:
            errs.append('%s:%d: specification has no section §%s' % (targets_path, n, sec))
            continue
        if ';' in words:
            parts = [w.strip() for w in words.split(';')]
            entry = table_entry(section_lines(spec, sec), parts[0], parts[1]) if len(parts) == 3 else None
            if entry is None or not entry.startswith(parts[2]):
                errs.append('%s:%d: "%s" is not an entry of a table of specification §%s' % (targets_path, n, words, sec))
                continue
            words = parts[2]
        elif ' '.join(words.split()) not in text:
            errs.append('%s:%d: "%s" is not in specification §%s' % (targets_path, n, words, sec))
            continue
        tok = expr.split()
        if tok[2] == 'function':
            continue
        limit = float(tok[-1])
        m = re.search(r'(\d+(?:\.\d+)?)\s*x\b', words) or re.search(r'(\d+(?:\.\d+)?)x', words)
        p = re.search(r'(\d+(?:\.\d+)?)\s*%', words)
        stated = float(m.group(1)) if m else float(p.group(1)) / 100 if p else 1.0
        if abs(stated - limit) > 1e-12:
            errs.append('%s:%d: limit %g, but specification §%s states %g ("%s")' % (targets_path, n, limit, sec, stated, words))
    if errs:
        print('\n'.join(errs))
        sys.exit(1)
    print('%d corners as specification §3, %d targets in the specification\'s words and limits' % (len(rows), nt))


if __name__ == '__main__':
    main()
