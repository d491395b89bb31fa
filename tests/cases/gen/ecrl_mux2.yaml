cell: ecrl_mux2
pin_order: [a, ab, b, bb, s, sb, y, yb, PC, VDD, VSS]
power_clocks: {PC: 1}
phases: 4
