cell: ecrl_and4
pin_order: [a, ab, b, bb, c, cb, d, db, y, yb, PC, VDD, VSS]
power_clocks: {PC: 1}
phases: 4
