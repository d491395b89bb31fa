"""The cell template's numbers, read from tech/template.txt (the one place they live)."""
import math
import os
import sys

LAYERS = {  # the kit's layer names -> (GDS layer, datatype), from sg13g2.map
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal1.pin': (8, 2),
    'Metal1.text': (8, 25), 'Via1': (19, 0), 'Metal2': (10, 0), 'Metal2.pin': (10, 2), 'Metal2.text': (10, 25),
    'Via2': (29, 0), 'Metal3': (30, 0), 'Metal3.pin': (30, 2), 'Metal3.text': (30, 25),
    'NWell': (31, 0), 'pSD': (14, 0), 'prBoundary': (189, 0),
}


def fail(msg):
    """Stop a KLayout script with MSG and exit status 1. (KLayout exits 0, printing nothing, on
    `raise SystemExit('text')`: a script stopped that way would pass as if it had run.)"""
    sys.stderr.write(msg + '\n')
    sys.exit(1)


def load(path=None):
    if path is None:
        root = os.environ.get('SENREC_ROOT') or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        path = os.environ.get('SENREC_TEMPLATE') or os.path.join(root, 'tech', 'template.txt')
    vals = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split('#', 1)[0].split()
            if not line:
                continue
            try:
                nums = [float(v) for v in line[1:]]
            except ValueError:
                fail(f'{path}:{n}: value of {line[0]} is not a number')
            if not nums:
                fail(f'{path}:{n}: {line[0]} has no value')
            if not all(math.isfinite(v) for v in nums):
                fail(f'{path}:{n}: value of {line[0]} is not a finite number')
            vals[line[0]] = nums[0] if len(nums) == 1 else nums
    return vals
