cell: ecrl_maj3
pin_order: [a, ab, b, bb, c, cb, y, yb, PC, VDD, VSS]
power_clocks: {PC: 1}
phases: 4
