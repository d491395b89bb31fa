#!/usr/bin/env python3
"""The rule set a run of the kit's DRC held, read from its result database (.lyrdb): every rule the
run checked is a category there, named, with the description the kit's deck prints (the rule and
its value), whether or not it found anything.

usage:
  scripts/drc_rules.py check DB REFERENCE
      exit 0 when DB's rules are REFERENCE's (scripts/kit_drc_rules.tsv: the kit's full rule set
      under --no_density), each with the same description; exit 1 naming, when they are not, how
      many and which rules did not run, ran beyond the list, or ran with another description;
      exit 2 when DB or REFERENCE cannot be read (FILE:LINE for a bad REFERENCE line).
  scripts/drc_rules.py list DB OUT
      DB's rules as a REFERENCE (a rule and its description a line, tab between), written whole
      to OUT or not at all.

A description's runs of white space are read as one space (one of the kit's spans two lines).
"""
import os
import sys
import xml.etree.ElementTree as ET


class Unreadable(Exception):
    pass


def norm(text):
    return ' '.join((text or '').split())


def read_db(path):
    """[(rule, description)] of the database, nested categories as parent.child."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise Unreadable(f'{path}: not a readable result database: {e}')
    cats = root.find('categories') if root.tag == 'report-database' else None
    if cats is None:
        raise Unreadable(f'{path}: not a KLayout result database (no report-database/categories)')
    out = []

    def walk(node, prefix):
        for c in node.findall('category'):
            name = c.find('name')
            if name is None or not norm(name.text):
                raise Unreadable(f'{path}: a category without a name')
            full = prefix + norm(name.text).strip("'")
            out.append((full, norm(c.findtext('description'))))
            sub = c.find('categories')
            if sub is not None:
                walk(sub, full + '.')
    walk(cats, '')
    if not out:
        raise Unreadable(f'{path}: no rule at all (the run checked nothing)')
    return out


def read_reference(path):
    """{rule: description}; '#' lines are comments."""
    try:
        lines = open(path, encoding='utf-8').read().split('\n')
    except (OSError, UnicodeDecodeError) as e:
        raise Unreadable(f'{path}: {e}')
    if lines and lines[-1] == '':
        lines.pop()
    ref = {}
    for n, line in enumerate(lines, 1):
        if line.startswith('#'):
            continue
        parts = line.split('\t')
        if len(parts) != 2 or not parts[0] or parts[0] != parts[0].strip() or not parts[1].strip():
            raise Unreadable(f'{path}:{n}: want RULE<tab>DESCRIPTION, got {line!r}')
        if parts[0] in ref:
            raise Unreadable(f'{path}:{n}: rule {parts[0]} listed twice')
        ref[parts[0]] = norm(parts[1])
    if not ref:
        raise Unreadable(f'{path}: no rule listed')
    return ref


def some(names, k=5):
    names = sorted(names)
    return ', '.join(names[:k]) + (f', ... ({len(names) - k} more)' if len(names) > k else '')


def check(db_path, ref_path):
    ref = read_reference(ref_path)
    ran = read_db(db_path)
    seen = {}
    twice = set()
    for name, desc in ran:
        if name in seen:
            twice.add(name)
        seen[name] = desc
    missing = set(ref) - set(seen)
    extra = set(seen) - set(ref)
    changed = {n for n in set(ref) & set(seen) if ref[n] != seen[n]}
    faults = []
    if missing:
        faults.append(f'{len(missing)} of the kit\'s {len(ref)} rules did not run: {some(missing)}')
    if extra:
        faults.append(f'{len(extra)} rule(s) ran beyond the list: {some(extra)}')
    if twice:
        faults.append(f'{len(twice)} rule(s) ran twice: {some(twice)}')
    for n in sorted(changed)[:3]:
        faults.append(f'rule {n} ran as "{seen[n]}", the list has "{ref[n]}"')
    if len(changed) > 3:
        faults.append(f'{len(changed) - 3} more rule(s) ran with another description')
    if faults:
        print(f'{db_path}: not the kit\'s full rule set ({ref_path}): ' + '; '.join(faults))
        return 1
    print(f'{db_path}: the kit\'s full rule set, {len(ref)} rules ({ref_path})')
    return 0


def write_list(db_path, out):
    ran = read_db(db_path)
    head = ('# The kit\'s DRC rule set under run_drc.py --no_density: each rule its result database lists\n'
            '# (scripts/drc_rules.py list), its description with white space runs as one space.\n')
    tmp = out + '.tmp'
    with open(tmp, 'w', encoding='utf-8') as f:
        f.write(head + ''.join(f'{n}\t{d}\n' for n, d in ran))
    os.replace(tmp, out)
    print(f'{out}: {len(ran)} rules from {db_path}')
    return 0


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == 'check':
            return check(argv[2], argv[3])
        if len(argv) == 4 and argv[1] == 'list':
            return write_list(argv[2], argv[3])
    except Unreadable as e:
        print(f'drc_rules: {e}', file=sys.stderr)
        return 2
    print(__doc__.split('\n\n')[1], file=sys.stderr)
    return 2


if __name__ == '__main__':
    sys.exit(main(sys.argv))
