cell: ecrl_xor2n
pin_order: [a, ab, b, bb, y, yb, PC, VDD, VSS]
power_clocks: {PC: 1}
phases: 4
